* Interpolator stage
* Timing rides on falling edges; the output pair spacing is half the input spacing
.subckt dtc_stage E_b L_b SEL SEL_b RANGE1 RANGE0 RANGE1_b RANGE0_b RST EO_b LO_b VDD VSS scale=1 switch_fins=12 reset_fins=24

* early, middle, late units
xunit_early E_b E_b early_b RANGE1 RANGE0 RANGE1_b RANGE0_b RST VDD VSS pi_unit scale={scale} switch_fins={switch_fins} reset_fins={reset_fins}
xunit_middle E_b L_b middle_b RANGE1 RANGE0 RANGE1_b RANGE0_b RST VDD VSS pi_unit scale={scale} switch_fins={switch_fins} reset_fins={reset_fins}
xunit_late L_b L_b late_b RANGE1 RANGE0 RANGE1_b RANGE0_b RST VDD VSS pi_unit scale={scale} switch_fins={switch_fins} reset_fins={reset_fins}

* pair select
xselect_early early_b middle_b SEL SEL_b EO_b VDD VSS mux2
xselect_late middle_b late_b SEL SEL_b LO_b VDD VSS mux2

* Load the outer units with one off gate each, as the middle unit drives both muxes.
Nndummy_early LO_b VSS early_b VSS nmos_rvt l=20n nfin=2    $ 2 fins: copy of a mux pass device
Npdummy_early LO_b VDD early_b VDD pmos_rvt l=20n nfin=2    $ 2 fins: copy of a mux pass device
Nndummy_late EO_b VSS late_b VSS nmos_rvt l=20n nfin=2      $ 2 fins: copy of a mux pass device
Npdummy_late EO_b VDD late_b VDD pmos_rvt l=20n nfin=2      $ 2 fins: copy of a mux pass device

.ends dtc_stage
