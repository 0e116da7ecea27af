* Ring in its top band with VCTRL at vdd

* supplies
Vvco vdd_vco 0 {vdd}
Vload vdd_load 0 {vdd}

* enable through two gates, bands and control through a driver's output resistance
Ven en_src 0 pwl(0 0 50p 0 70p {vdd})
Nen_drive1_p en_mid en_src vdd_load vdd_load pmos_lvt l=20n nfin=2
Nen_drive1_n en_mid en_src 0 0 nmos_lvt l=20n nfin=2
Nen_drive2_p en en_mid vdd_load vdd_load pmos_lvt l=20n nfin=2
Nen_drive2_n en en_mid 0 0 nmos_lvt l=20n nfin=2
Cw_en_mid en_mid 0 {cwire*cscale}
Cw_en en 0 {cwire*cscale}
Vband band_src 0 {vdd}
Rband3 band_src band3 2k
Rband2 band_src band2 2k
Rband1 band_src band1 2k
Rband0 band_src band0 2k
Vctrl vctrl_src 0 {vdd}
Rctrl vctrl_src vctrl 100

* oscillator and output buffer
xvco vctrl en band3 band2 band1 band0 outp outn divck phck phckb vdd_vco 0 vco
xd2s outp outn clkout vdd_load 0 d2s
Cspine clkout 0 {25f*cscale}

* start from the stopped ring
.ic v(xvco.di_run)=0 v(xvco.di_stop)={vdd} v(en)=0 v(en_mid)={vdd}
+ v(xvco.ring1p)={vdd} v(xvco.ring1n)={vdd} v(xvco.ring2p)={vdd} v(xvco.ring2n)=0
+ v(xvco.ring3p)={vdd} v(xvco.ring3n)={vdd} v(xvco.ring4p)=0 v(xvco.ring4n)={vdd}

.save v(xvco.ring3p) v(xvco.ring3n) v(divck)
.csparam stop={ring_stop}
.csparam step={ring_step}
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&step $&stop 0 $&step uic
wrdata ring.txt v(xvco.ring3p) v(xvco.ring3n) v(divck)
.endc
