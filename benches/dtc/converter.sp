* Converter driven through phase3
* The script puts the corner's header and the cells ahead of this text and sets period, stop,
* max_step, range1 and range0; divout.txt and code.txt in the run folder hold the stimulus.

* supplies, ramped from zero because the latches and Schmitt triggers have no unique operating point
Vsupply vdd 0 pwl(0 0 250p {vdd})
Vphase vdd_phase 0 pwl(0 0 250p {vdd})
Vdtc vdd_dtc 0 pwl(0 0 250p {vdd})

* ring nodes, slow as in the ring, through a tap buffer's two inverters
* Sine waves rise through mid-supply at 0.65 T with the ring node's slope (pi vdd/T). A
* trapezoid would set four breakpoints a period, each of which cuts the time step.
Vring ring_src 0 sin({vdd/2} {vdd/2} {1/period} 0 0 126)
Vringb ringb_src 0 sin({vdd/2} {-vdd/2} {1/period} 0 0 126)
Rring ring_src ring 300
Rringb ringb_src ringb 300
Npck_a ck_mid ring vdd vdd pmos_lvt l=20n nfin=2
Nnck_a ck_mid ring 0 0 nmos_lvt l=20n nfin=2
Npck_b ck ck_mid vdd vdd pmos_lvt l=20n nfin=4
Nnck_b ck ck_mid 0 0 nmos_lvt l=20n nfin=4
Npckb_a ckb_mid ringb vdd vdd pmos_lvt l=20n nfin=2
Nnckb_a ckb_mid ringb 0 0 nmos_lvt l=20n nfin=2
Npckb_b ckb ckb_mid vdd vdd pmos_lvt l=20n nfin=4
Nnckb_b ckb ckb_mid 0 0 nmos_lvt l=20n nfin=4
Cw_ck_mid ck_mid 0 {cwire*cscale}
Cw_ck ck 0 {cwire*cscale}
Cw_ckb_mid ckb_mid 0 {cwire*cscale}
Cw_ckb ckb 0 {cwire*cscale}

* divider output, two kit inverters as in the divider's last cell
adivout %v([divout_src]) divout_file
.model divout_file filesource (file="divout.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
Rdivout divout_src divout_in 100
Npdivout_a divout_mid divout_in vdd vdd pmos_rvt l=20n nfin=1
Nndivout_a divout_mid divout_in 0 0 nmos_rvt l=20n nfin=1
Npdivout_b divout divout_mid vdd vdd pmos_rvt l=20n nfin=2
Nndivout_b divout divout_mid 0 0 nmos_rvt l=20n nfin=2
Cw_divout_mid divout_mid 0 {cwire*cscale}
Cw_divout divout 0 {cwire*cscale}

* code bits from the logic, 20 ps edges as from a standard cell
acode %v([code6_src code5_src code4_src code3_src code2_src code1_src code0_src]) code_file
.model code_file filesource (file="code.txt" amploffset=[0 0 0 0 0 0 0] amplscale=[1 1 1 1 1 1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Rcode6 code6_src code6 1k
Rcode5 code5_src code5 1k
Rcode4 code4_src code4 1k
Rcode3 code3_src code3 1k
Rcode2 code2_src code2 1k
Rcode1 code1_src code1 1k
Rcode0 code0_src code0 1k
Vrange1 range1_src 0 pwl(0 0 250p {range1*vdd})
Vrange0 range0_src 0 pwl(0 0 250p {range0*vdd})
Rrange1 range1_src range1 1k
Rrange0 range0_src range0 1k

* blocks
xphase3 divout ck ckb p0 p05 p1 fbclk vdd_phase 0 phase3
xdtc p0 p05 p1 code6 code5 code4 code3 code2 code1 code0 range1 range0 fb vdd_dtc 0 dtc

* FBCLK load: the logic's bridge
Cbridge fbclk 0 {1f*cscale}

* FB load: arbiter and lock sampler inputs, six 2-fin inverters, and 1 fF of route
Npload0 load0 fb vdd vdd pmos_rvt l=20n nfin=2
Nnload0 load0 fb 0 0 nmos_rvt l=20n nfin=2
Npload1 load1 fb vdd vdd pmos_rvt l=20n nfin=2
Nnload1 load1 fb 0 0 nmos_rvt l=20n nfin=2
Npload2 load2 fb vdd vdd pmos_rvt l=20n nfin=2
Nnload2 load2 fb 0 0 nmos_rvt l=20n nfin=2
Npload3 load3 fb vdd vdd pmos_rvt l=20n nfin=2
Nnload3 load3 fb 0 0 nmos_rvt l=20n nfin=2
Npload4 load4 fb vdd vdd pmos_rvt l=20n nfin=2
Nnload4 load4 fb 0 0 nmos_rvt l=20n nfin=2
Npload5 load5 fb vdd vdd pmos_rvt l=20n nfin=2
Nnload5 load5 fb 0 0 nmos_rvt l=20n nfin=2
Cw_load0 load0 0 {cwire*cscale}
Cw_load1 load1 0 {cwire*cscale}
Cw_load2 load2 0 {cwire*cscale}
Cw_load3 load3 0 {cwire*cscale}
Cw_load4 load4 0 {cwire*cscale}
Cw_load5 load5 0 {cwire*cscale}
Croute_fb fb 0 {1f*cscale}

.options method=trap klu
.csparam stop={stop}
.csparam max_step={max_step}
.control
set num_threads=1
tran $&max_step $&stop 0 $&max_step
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(p0) v(p05) v(p1) v(fbclk) v(fb) v(xdtc.code_clock) v(xdtc.do_reset) i(vdtc)
+ v(xdtc.early0_b) v(xdtc.late0_b) v(xdtc.xstage1.early_b) v(xdtc.xstage1.middle_b) v(xdtc.xstage1.late_b)
+ v(xdtc.early1_b) v(xdtc.early2_b) v(xdtc.early3_b) v(xdtc.early4_b) v(xdtc.early5_b) v(xdtc.early6_b)
+ v(xdtc.di_sel6) v(xdtc.di_sel5) v(xdtc.di_sel4) v(xdtc.di_sel3) v(xdtc.di_sel2) v(xdtc.di_sel1) v(xdtc.di_sel0)
+ v(xdtc.xstage6.xunit_late.vramp) v(xdtc.xstage1.xunit_early.vramp)
+ v(xdtc.xstage6.early_b) v(xdtc.xstage6.middle_b) v(xdtc.xstage6.late_b)
.endc
.end
