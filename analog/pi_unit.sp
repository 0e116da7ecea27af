* Interpolator unit
* Each low input charges the ramp with 58 uA at tt, so the slope doubles once both are low.
* The ramp holds until RST, so the output stays low after the inputs end and the pulse keeps its width.
.subckt pi_unit A B Y RANGE1 RANGE0 RANGE1_b RANGE0_b RST VDD VSS scale=1 switch_fins=12 reset_fins=24
Npcharge_a vramp A VDD VDD pmos_rvt l=20n nfin=2      $ 2 fins: 58 uA, so the wiring parasitics weigh little
Npcharge_b vramp B VDD VDD pmos_rvt l=20n nfin=2      $ identical to the A side
Nnreset vramp RST VSS VSS nmos_rvt l=20n nfin={reset_fins}    $ 24 fins in stage 1: empties the largest bank within the reset pulse at ss, and outruns both charging devices

* capacitor bank
Cfixed vramp VSS {27f*scale*cscale}
Cstep0 vramp vbank0 {11f*scale*cscale}
Nswitch0 vbank0 RANGE0 VSS VSS nmos_rvt l=20n nfin={switch_fins}      $ 12 fins in stage 1: 5 ps time constant, so the step acts as a plain capacitor
Cstep1 vramp vbank1 {22f*scale*cscale}
Nswitch1 vbank1 RANGE1 VSS VSS nmos_rvt l=20n nfin={2*switch_fins}    $ twice the RANGE0 switch for twice its step

* Short an unused step to the ramp. A floating bottom plate would be pushed below ground at each reset and
* turn its switch on, so the next ramp would depend on the codes before it.
Nntie0 vbank0 RANGE0_b vramp VSS nmos_rvt l=20n nfin=1    $ 1 fin: only holds the plate at the ramp's level
Nntie1 vbank1 RANGE1_b vramp VSS nmos_rvt l=20n nfin=1    $ 1 fin: as above

xschmitt vramp Y VDD VSS schmitt
Cw_vramp vramp VSS {cwire*cscale}
Cw_vbank0 vbank0 VSS {cwire*cscale}
Cw_vbank1 vbank1 VSS {cwire*cscale}
.ends pi_unit
