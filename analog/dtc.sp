* Digital-to-time converter
* Latency 0.83 ns at 2 GHz (RANGE 2) and 0.61 ns at 3 GHz (RANGE 0), tt; step T/128 of the P0, P05, P1 spacing
.subckt dtc P0 P05 P1 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RANGE1 RANGE0 FB VDD VSS

* phase inputs
Nnin_p0 p0_b P0 VSS VSS nmos_rvt l=20n nfin=2       $ 2 fins: the load phase3 is sized for
Npin_p0 p0_b P0 VDD VDD pmos_rvt l=20n nfin=2       $ 2 fins: the load phase3 is sized for
Nnin_p05 p05_b P05 VSS VSS nmos_rvt l=20n nfin=2    $ 2 fins: the load phase3 is sized for
Npin_p05 p05_b P05 VDD VDD pmos_rvt l=20n nfin=2    $ 2 fins: the load phase3 is sized for
Nnin_p1 p1_b P1 VSS VSS nmos_rvt l=20n nfin=2       $ 2 fins: the load phase3 is sized for
Npin_p1 p1_b P1 VDD VDD pmos_rvt l=20n nfin=2       $ 2 fins: the load phase3 is sized for

* range bits
Nnrange1_b di_range1_b RANGE1 VSS VSS nmos_rvt l=20n nfin=1       $ 1 fin: static input buffer
Nprange1_b di_range1_b RANGE1 VDD VDD pmos_rvt l=20n nfin=1       $ 1 fin: static input buffer
Nnrange1 di_range1 di_range1_b VSS VSS nmos_rvt l=20n nfin=1      $ 1 fin: 18 switch gates, static
Nprange1 di_range1 di_range1_b VDD VDD pmos_rvt l=20n nfin=1      $ 1 fin: 18 switch gates, static
Nnrange0_b di_range0_b RANGE0 VSS VSS nmos_rvt l=20n nfin=1       $ 1 fin: static input buffer
Nprange0_b di_range0_b RANGE0 VDD VDD pmos_rvt l=20n nfin=1       $ 1 fin: static input buffer
Nnrange0 di_range0 di_range0_b VSS VSS nmos_rvt l=20n nfin=1      $ 1 fin: 18 switch gates, static
Nprange0 di_range0 di_range0_b VDD VDD pmos_rvt l=20n nfin=1      $ 1 fin: 18 switch gates, static

* code register
xcode CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 late6_b
+ di_sel6 di_sel5 di_sel4 di_sel3 di_sel2 di_sel1 di_sel0
+ di_sel6_b di_sel5_b di_sel4_b di_sel3_b di_sel2_b di_sel1_b di_sel0_b VDD VSS code_reg

* MSB pair select
xselect_early p0_b p05_b di_sel6 di_sel6_b early0_b VDD VSS mux2
xselect_late p05_b p1_b di_sel6 di_sel6_b late0_b VDD VSS mux2
Nndummy_p0 late0_b VSS p0_b VSS nmos_rvt l=20n nfin=2    $ 2 fins: P0 and P1 see the same load as P05
Npdummy_p0 late0_b VDD p0_b VDD pmos_rvt l=20n nfin=2    $ 2 fins: P0 and P1 see the same load as P05
Nndummy_p1 early0_b VSS p1_b VSS nmos_rvt l=20n nfin=2   $ 2 fins: P0 and P1 see the same load as P05
Npdummy_p1 early0_b VDD p1_b VDD pmos_rvt l=20n nfin=2   $ 2 fins: P0 and P1 see the same load as P05

* interpolator stages
xstage1 early0_b late0_b di_sel5 di_sel5_b di_range1 di_range0 early1_b late1_b VDD VSS dtc_stage scale=1 switch_fins=12
xstage2 early1_b late1_b di_sel4 di_sel4_b di_range1 di_range0 early2_b late2_b VDD VSS dtc_stage scale=0.5 switch_fins=6
xstage3 early2_b late2_b di_sel3 di_sel3_b di_range1 di_range0 early3_b late3_b VDD VSS dtc_stage scale=0.25 switch_fins=3
xstage4 early3_b late3_b di_sel2 di_sel2_b di_range1 di_range0 early4_b late4_b VDD VSS dtc_stage scale=0.125 switch_fins=2
xstage5 early4_b late4_b di_sel1 di_sel1_b di_range1 di_range0 early5_b late5_b VDD VSS dtc_stage scale=0.0625 switch_fins=1
xstage6 early5_b late5_b di_sel0 di_sel0_b di_range1 di_range0 early6_b late6_b VDD VSS dtc_stage scale=0.03125 switch_fins=1

* output buffer
Nnfb1 do_fb1 early6_b VSS VSS nmos_rvt l=20n nfin=2    $ 2 fins: same load on stage 6 as the code register
Npfb1 do_fb1 early6_b VDD VDD pmos_rvt l=20n nfin=2    $ 2 fins: same load on stage 6 as the code register
Nnfb2 do_fb2_b do_fb1 VSS VSS nmos_rvt l=20n nfin=4    $ 4 fins: taper of 3
Npfb2 do_fb2_b do_fb1 VDD VDD pmos_rvt l=20n nfin=4    $ 4 fins: taper of 3
Nnfb3 FB do_fb2_b VSS VSS nmos_rvt l=20n nfin=10       $ 10 fins: 12 gates of 2 fins plus wire
Npfb3 FB do_fb2_b VDD VDD pmos_rvt l=20n nfin=10       $ 10 fins: 12 gates of 2 fins plus wire

Cw_p0_b p0_b VSS {cwire*cscale}
Cw_p05_b p05_b VSS {cwire*cscale}
Cw_p1_b p1_b VSS {cwire*cscale}
Cw_di_range1_b di_range1_b VSS {cwire*cscale}
Cw_di_range1 di_range1 VSS {cwire*cscale}
Cw_di_range0_b di_range0_b VSS {cwire*cscale}
Cw_di_range0 di_range0 VSS {cwire*cscale}
Cw_early0_b early0_b VSS {cwire*cscale}
Cw_late0_b late0_b VSS {cwire*cscale}
Cw_early1_b early1_b VSS {cwire*cscale}
Cw_late1_b late1_b VSS {cwire*cscale}
Cw_early2_b early2_b VSS {cwire*cscale}
Cw_late2_b late2_b VSS {cwire*cscale}
Cw_early3_b early3_b VSS {cwire*cscale}
Cw_late3_b late3_b VSS {cwire*cscale}
Cw_early4_b early4_b VSS {cwire*cscale}
Cw_late4_b late4_b VSS {cwire*cscale}
Cw_early5_b early5_b VSS {cwire*cscale}
Cw_late5_b late5_b VSS {cwire*cscale}
Cw_early6_b early6_b VSS {cwire*cscale}
Cw_late6_b late6_b VSS {cwire*cscale}
Cw_do_fb1 do_fb1 VSS {cwire*cscale}
Cw_do_fb2_b do_fb2_b VSS {cwire*cscale}
Cw_FB FB VSS {cwire*cscale}
Cw_di_sel6 di_sel6 VSS {cwire*cscale}
Cw_di_sel5 di_sel5 VSS {cwire*cscale}
Cw_di_sel4 di_sel4 VSS {cwire*cscale}
Cw_di_sel3 di_sel3 VSS {cwire*cscale}
Cw_di_sel2 di_sel2 VSS {cwire*cscale}
Cw_di_sel1 di_sel1 VSS {cwire*cscale}
Cw_di_sel0 di_sel0 VSS {cwire*cscale}
Cw_di_sel6_b di_sel6_b VSS {cwire*cscale}
Cw_di_sel5_b di_sel5_b VSS {cwire*cscale}
Cw_di_sel4_b di_sel4_b VSS {cwire*cscale}
Cw_di_sel3_b di_sel3_b VSS {cwire*cscale}
Cw_di_sel2_b di_sel2_b VSS {cwire*cscale}
Cw_di_sel1_b di_sel1_b VSS {cwire*cscale}
Cw_di_sel0_b di_sel0_b VSS {cwire*cscale}
.ends dtc
