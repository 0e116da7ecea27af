* Output buffer testbench, ring and d2s with their threshold offsets
* The script includes vco_mismatch and d2s_mismatch and sets bit3 to bit0, vctrl and the initial ring state.

* oscillator, running from the start
Xvco vctrl vdd band3 band2 band1 band0 outp outn divck phck phckb vdd_vco 0 vco_mismatch
Vctrl vctrl 0 {vctrl}

* band bits through a gate's output resistance
Vband3 band3_src 0 {bit3*vdd}
Vband2 band2_src 0 {bit2*vdd}
Vband1 band1_src 0 {bit1*vdd}
Vband0 band0_src 0 {bit0*vdd}
Rband3 band3 band3_src {2k*rscale}
Rband2 band2 band2_src {2k*rscale}
Rband1 band1 band1_src {2k*rscale}
Rband0 band0 band0_src {2k*rscale}

* output buffer on the spine
Xd2s outp outn clkout vdd_d2s 0 d2s_mismatch
Cspine clkout 0 {25f*cscale}

* supplies
Vvco vdd_vco 0 {vdd}
Vd2s vdd_d2s 0 {vdd}
Vdd vdd 0 {vdd}

* start state
.ic v(xvco.di_run)={vdd} v(xvco.di_stop)=0
+ v(xvco.ring1p)={ring1p*vdd} v(xvco.ring1n)={ring1n*vdd} v(xvco.ring2p)={ring2p*vdd} v(xvco.ring2n)={ring2n*vdd}
+ v(xvco.ring3p)={ring3p*vdd} v(xvco.ring3n)={ring3n*vdd} v(xvco.ring4p)={ring4p*vdd} v(xvco.ring4n)={ring4n*vdd}
