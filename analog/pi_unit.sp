* Interpolator unit
* Each low input charges the ramp with 58 uA at tt, so the slope doubles once both are low
.subckt pi_unit A B Y RANGE1 RANGE0 VDD VSS scale=1 switch_fins=12
Npcharge_a vramp A VDD VDD pmos_rvt l=20n nfin=2      $ 2 fins: 58 uA, so the wiring parasitics weigh little
Npcharge_b vramp B VDD VDD pmos_rvt l=20n nfin=2      $ identical to the A side
Nnreset_a vramp A vreset VSS nmos_rvt l=20n nfin=3    $ 3 fins: trailing edge leaves within a 1.6 ns pulse period at tt and ff
Nnreset_b vreset B VSS VSS nmos_rvt l=20n nfin=3      $ in series, so the reset waits for both inputs

* capacitor bank
Cfixed vramp VSS {27f*scale*cscale}
Cstep0 vramp vbank0 {11f*scale*cscale}
Nswitch0 vbank0 RANGE0 VSS VSS nmos_rvt l=20n nfin={switch_fins}      $ 12 fins in stage 1: 5 ps time constant, so the step acts as a plain capacitor
Cstep1 vramp vbank1 {22f*scale*cscale}
Nswitch1 vbank1 RANGE1 VSS VSS nmos_rvt l=20n nfin={2*switch_fins}    $ twice the RANGE0 switch for twice its step

* Tie the bottom plates through 1 Mohm, so an open switch leaves no floating node; 0.5 uA is 1% of the ramp current.
Rtie0 vbank0 VSS {1meg*rscale}
Rtie1 vbank1 VSS {1meg*rscale}

xschmitt vramp Y VDD VSS schmitt
Cw_vramp vramp VSS {cwire*cscale}
Cw_vreset vreset VSS {cwire*cscale}
Cw_vbank0 vbank0 VSS {cwire*cscale}
Cw_vbank1 vbank1 VSS {cwire*cscale}
Cw_Y Y VSS {cwire*cscale}
.ends pi_unit
