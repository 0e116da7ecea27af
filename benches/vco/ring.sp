* Oscillator testbench with the cells that follow it
* The script sets bit3 to bit0, the enable waveform, the initial ring state and the VCTRL source.

* oscillator
Xvco vctrl en band3 band2 band1 band0 outp outn divck phck phckb vdd_vco 0 vco

* band bits through a gate's output resistance
Vband3 band3_src 0 {bit3*vdd}
Vband2 band2_src 0 {bit2*vdd}
Vband1 band1_src 0 {bit1*vdd}
Vband0 band0_src 0 {bit0*vdd}
Rband3 band3 band3_src {2k*rscale}
Rband2 band2 band2_src {2k*rscale}
Rband1 band1 band1_src {2k*rscale}
Rband0 band0 band0_src {2k*rscale}

* enable through two inverters
Ven en_src 0 PWL(0 {en_start*vdd} {en_time} {en_start*vdd} {en_time+20p} {en_end*vdd})
Nen_drive1_p en_mid en_src vdd vdd pmos_lvt l=20n nfin=2
Nen_drive1_n en_mid en_src 0 0 nmos_lvt l=20n nfin=2
Nen_drive2_p en en_mid vdd vdd pmos_lvt l=20n nfin=2
Nen_drive2_n en en_mid 0 0 nmos_lvt l=20n nfin=2

* first divider cell on DIVCK, dividing by 3 so that DIVOUT pulses
Xdivider_first divck vdd_load 0 0 0 divider_next divout divout_b vdd_load 0 div23

* phase3, two flop clocks on PHCK and two on PHCKB
Xphase3 divout phck phckb p0 p05 p1 fbclk vdd_load 0 phase3

* output buffer on the spine
Xd2s outp outn clkout vdd_d2s 0 d2s
Cspine clkout 0 {25f*cscale}

* supplies
Vvco vdd_vco 0 {vdd}
Vd2s vdd_d2s 0 {vdd}
Vload vdd_load 0 {vdd}
Vdd vdd 0 {vdd}

* start state
.ic v(xvco.di_run)={en_start*vdd} v(xvco.di_stop)={(1-en_start)*vdd} v(en)={en_start*vdd} v(en_mid)={(1-en_start)*vdd}
+ v(xvco.ring1p)={ring1p*vdd} v(xvco.ring1n)={ring1n*vdd} v(xvco.ring2p)={ring2p*vdd} v(xvco.ring2n)={ring2n*vdd}
+ v(xvco.ring3p)={ring3p*vdd} v(xvco.ring3n)={ring3n*vdd} v(xvco.ring4p)={ring4p*vdd} v(xvco.ring4n)={ring4n*vdd}
