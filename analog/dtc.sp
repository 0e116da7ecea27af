* Digital-to-time converter
* Step T/128 of the P0, P05, P1 spacing; latency at 2 GHz 0.88 ns at ss (RANGE 0), 0.73 ns at tt (RANGE 2)
* Least input pulse width at 4 GHz: 0.35 ns at ss (RANGE 0), 0.23 ns at tt (RANGE 0), 0.18 ns at ff (RANGE 1);
* 1.3 times the worst is 0.46 ns, under two periods (0.5 ns). Stage 1's middle unit sets it.
.subckt dtc P0 P05 P1 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RANGE1 RANGE0 FB VDD VSS

* phase inputs
Nnin_p0 p0_b P0 VSS VSS nmos_rvt l=20n nfin=2       $ 2 fins: the load phase3 is sized for
Npin_p0 p0_b P0 VDD VDD pmos_rvt l=20n nfin=2       $ 2 fins: the load phase3 is sized for
Nnin_p05 p05_b P05 VSS VSS nmos_rvt l=20n nfin=2    $ 2 fins: the load phase3 is sized for
Npin_p05 p05_b P05 VDD VDD pmos_rvt l=20n nfin=2    $ 2 fins: the load phase3 is sized for
Nnin_p1 p1_b P1 VSS VSS nmos_rvt l=20n nfin=2       $ 2 fins: the load phase3 is sized for
Npin_p1 p1_b P1 VDD VDD pmos_rvt l=20n nfin=2       $ 2 fins: the load phase3 is sized for

* range bits
Nnrange1_b di_range1_b RANGE1 VSS VSS nmos_rvt l=20n nfin=1       $ 1 fin: static input buffer, also the 18 plate ties
Nprange1_b di_range1_b RANGE1 VDD VDD pmos_rvt l=20n nfin=1       $ 1 fin: static input buffer, also the 18 plate ties
Nnrange1 di_range1 di_range1_b VSS VSS nmos_rvt l=20n nfin=1      $ 1 fin: 18 switch gates, static
Nprange1 di_range1 di_range1_b VDD VDD pmos_rvt l=20n nfin=1      $ 1 fin: 18 switch gates, static
Nnrange0_b di_range0_b RANGE0 VSS VSS nmos_rvt l=20n nfin=1       $ 1 fin: static input buffer, also the 18 plate ties
Nprange0_b di_range0_b RANGE0 VDD VDD pmos_rvt l=20n nfin=1       $ 1 fin: static input buffer, also the 18 plate ties
Nnrange0 di_range0 di_range0_b VSS VSS nmos_rvt l=20n nfin=1      $ 1 fin: 18 switch gates, static
Nprange0 di_range0 di_range0_b VDD VDD pmos_rvt l=20n nfin=1      $ 1 fin: 18 switch gates, static

* code register
xcode CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 code_clock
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
xstage1 early0_b late0_b di_sel5 di_sel5_b di_range1 di_range0 di_range1_b di_range0_b do_reset early1_b late1_b VDD VSS dtc_stage scale=1 switch_fins=12 reset_fins=24
xstage2 early1_b late1_b di_sel4 di_sel4_b di_range1 di_range0 di_range1_b di_range0_b do_reset early2_b late2_b VDD VSS dtc_stage scale=0.5 switch_fins=6 reset_fins=12
xstage3 early2_b late2_b di_sel3 di_sel3_b di_range1 di_range0 di_range1_b di_range0_b do_reset early3_b late3_b VDD VSS dtc_stage scale=0.25 switch_fins=3 reset_fins=8
xstage4 early3_b late3_b di_sel2 di_sel2_b di_range1 di_range0 di_range1_b di_range0_b do_reset early4_b late4_b VDD VSS dtc_stage scale=0.125 switch_fins=2 reset_fins=8
xstage5 early4_b late4_b di_sel1 di_sel1_b di_range1 di_range0 di_range1_b di_range0_b do_reset early5_b late5_b VDD VSS dtc_stage scale=0.0625 switch_fins=1 reset_fins=8
xstage6 early5_b late5_b di_sel0 di_sel0_b di_range1 di_range0 di_range1_b di_range0_b do_reset early6_b late6_b VDD VSS dtc_stage scale=0.03125 switch_fins=1 reset_fins=8

* code clock and reset
* A replica of the path that carries P1 at code 127 starts on P1's rising edge: a copy of stage 1's late unit,
* then one unit with 1.24 times stage 1's bank and the gate load that stands for stages 2 to 6. It switches the
* same bank with RANGE, so it fires 6 to 10% after stage 6's last unit at every corner and crossing. The code
* loads and the reset starts once it has fired and P1 has fallen, which comes every cycle, even when a pulse
* is lost.
Nnclock_in do_clock1 p1_b VSS VSS nmos_rvt l=20n nfin=1     $ 1 fin: light load on p1_b, matched on p0_b and p05_b
Npclock_in do_clock1 p1_b VDD VDD pmos_rvt l=20n nfin=1     $ 1 fin: as above
Nnreplica_in do_replica_in do_clock1 VSS VSS nmos_rvt l=20n nfin=2    $ 2 fins: drives four charging gates, as late0_b does
Npreplica_in do_replica_in do_clock1 VDD VDD pmos_rvt l=20n nfin=2    $ 2 fins: as above
Nndummy_clock_p0 dummy_clock_p0 p0_b VSS VSS nmos_rvt l=20n nfin=1     $ 1 fin: copy of the code clock input
Npdummy_clock_p0 dummy_clock_p0 p0_b VDD VDD pmos_rvt l=20n nfin=1     $ 1 fin: copy of the code clock input
Nndummy_clock_p05 dummy_clock_p05 p05_b VSS VSS nmos_rvt l=20n nfin=1  $ 1 fin: copy of the code clock input
Npdummy_clock_p05 dummy_clock_p05 p05_b VDD VDD pmos_rvt l=20n nfin=1  $ 1 fin: copy of the code clock input
xreplica1 do_replica_in do_replica_in do_replica1_b di_range1 di_range0 di_range1_b di_range0_b do_reset VDD VSS pi_unit scale=1 switch_fins=12 reset_fins=24
Nnreplica_load1 VSS do_replica1_b VSS VSS nmos_rvt l=20n nfin=4    $ 4 fins: with the p side, the load of a late output's mux pair and the next stage's extra unit
Npreplica_load1 VDD do_replica1_b VDD VDD pmos_rvt l=20n nfin=6    $ 6 fins: as above
Npreplica2_a do_replica2_ramp do_replica1_b VDD VDD pmos_rvt l=20n nfin=2    $ 2 fins: a unit's charging device
Npreplica2_b do_replica2_ramp do_replica1_b VDD VDD pmos_rvt l=20n nfin=2    $ identical to the A side
Nnreplica2_reset do_replica2_ramp do_reset VSS VSS nmos_rvt l=20n nfin=48    $ 48 fins: empties the bank and the gate load together
Creplica2_fixed do_replica2_ramp VSS {33.5f*cscale}   $ 1.24 times stage 1's fixed bank, so the replica fires after stage 6
Creplica2_step0 do_replica2_ramp vreplica2_bank0 {13.6f*cscale}   $ 1.24 times stage 1's RANGE0 step
Nnreplica2_switch0 vreplica2_bank0 di_range0 VSS VSS nmos_rvt l=20n nfin=12   $ 12 fins: as in stage 1
Creplica2_step1 do_replica2_ramp vreplica2_bank1 {27.3f*cscale}   $ 1.24 times stage 1's RANGE1 step
Nnreplica2_switch1 vreplica2_bank1 di_range1 VSS VSS nmos_rvt l=20n nfin=24   $ 24 fins: as in stage 1
Nnreplica2_tie0 vreplica2_bank0 di_range0_b do_replica2_ramp VSS nmos_rvt l=20n nfin=1   $ 1 fin: holds an unused plate at the ramp
Nnreplica2_tie1 vreplica2_bank1 di_range1_b do_replica2_ramp VSS nmos_rvt l=20n nfin=1   $ 1 fin: as above
Nnreplica2_load VSS do_replica2_ramp VSS VSS nmos_rvt l=20n nfin=860   $ 860 fins of gate: the device capacitance of stages 2 to 6, which cscale does not move
xreplica2_schmitt do_replica2_ramp do_replica2_b VDD VSS schmitt

* code clock, high once the replica has fired and P1 is low
Npfire_a vfire do_replica2_b VDD VDD pmos_rvt l=20n nfin=2            $ 2 fins: series pair
Npfire_b code_clock do_clock1 vfire VDD pmos_rvt l=20n nfin=2         $ 2 fins: series pair
Nnfire_a code_clock do_replica2_b VSS VSS nmos_rvt l=20n nfin=1       $ 1 fin
Nnfire_b code_clock do_clock1 VSS VSS nmos_rvt l=20n nfin=1           $ 1 fin

* reset pulse
* The reset empties the replica too, which ends the code clock, and the pulse is held for a fixed delay after
* that. It depends on no input's low time.
Nnfire_inv do_fire_b code_clock VSS VSS nmos_rvt l=20n nfin=1                  $ 1 fin
Npfire_inv do_fire_b code_clock VDD VDD pmos_rvt l=20n nfin=1                  $ 1 fin
Nnhold1 do_hold1 do_fire_b VSS VSS nmos_rvt l=20n nfin=1                       $ 1 fin: sets the hold time
Nphold1 do_hold1 do_fire_b VDD VDD pmos_rvt l=20n nfin=1                       $ 1 fin: sets the hold time
Nnhold2 do_hold2_b do_hold1 VSS VSS nmos_rvt l=20n nfin=1                      $ 1 fin: sets the hold time
Nphold2 do_hold2_b do_hold1 VDD VDD pmos_rvt l=20n nfin=1                      $ 1 fin: sets the hold time
Chold1 do_hold1 VSS {3f*cscale}   $ with chold2, sets how long the reset is held after the replica is empty
Chold2 do_hold2_b VSS {3f*cscale}   $ as above
Nnreset_nand_a vreset_nand do_fire_b VSS VSS nmos_rvt l=20n nfin=2             $ 2 fins: series pair
Nnreset_nand_b do_reset_pulse do_hold2_b vreset_nand VSS nmos_rvt l=20n nfin=2 $ 2 fins: series pair
Npreset_nand_a do_reset_pulse do_fire_b VDD VDD pmos_rvt l=20n nfin=1          $ 1 fin
Npreset_nand_b do_reset_pulse do_hold2_b VDD VDD pmos_rvt l=20n nfin=1         $ 1 fin
Nnreset_buf1 do_reset_b do_reset_pulse VSS VSS nmos_rvt l=20n nfin=3           $ 3 fins: taper of 3
Npreset_buf1 do_reset_b do_reset_pulse VDD VDD pmos_rvt l=20n nfin=3           $ 3 fins: taper of 3
Nnreset_buf2 do_reset do_reset_b VSS VSS nmos_rvt l=20n nfin=10                $ 10 fins: 162 reset gate fins and the replica's 72
Npreset_buf2 do_reset do_reset_b VDD VDD pmos_rvt l=20n nfin=10                $ 10 fins: 162 reset gate fins and the replica's 72

* Load stage 6's late output like its early output, which drives the FB buffer.
Nndummy_late6 dummy_late6 late6_b VSS VSS nmos_rvt l=20n nfin=2     $ 2 fins: copy of the first FB buffer
Npdummy_late6 dummy_late6 late6_b VDD VDD pmos_rvt l=20n nfin=2     $ 2 fins: copy of the first FB buffer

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
Cw_do_clock1 do_clock1 VSS {cwire*cscale}
Cw_do_replica_in do_replica_in VSS {cwire*cscale}
Cw_do_replica1_b do_replica1_b VSS {cwire*cscale}
Cw_do_replica2_ramp do_replica2_ramp VSS {cwire*cscale}
Cw_vreplica2_bank0 vreplica2_bank0 VSS {cwire*cscale}
Cw_vreplica2_bank1 vreplica2_bank1 VSS {cwire*cscale}
Cw_do_replica2_b do_replica2_b VSS {cwire*cscale}
Cw_vfire vfire VSS {cwire*cscale}
Cw_code_clock code_clock VSS {cwire*cscale}
Cw_dummy_clock_p0 dummy_clock_p0 VSS {cwire*cscale}
Cw_dummy_clock_p05 dummy_clock_p05 VSS {cwire*cscale}
Cw_dummy_late6 dummy_late6 VSS {cwire*cscale}
Cw_do_fire_b do_fire_b VSS {cwire*cscale}
Cw_do_hold1 do_hold1 VSS {cwire*cscale}
Cw_do_hold2_b do_hold2_b VSS {cwire*cscale}
Cw_vreset_nand vreset_nand VSS {cwire*cscale}
Cw_do_reset_pulse do_reset_pulse VSS {cwire*cscale}
Cw_do_reset_b do_reset_b VSS {cwire*cscale}
Cw_do_reset do_reset VSS {cwire*cscale}
* Tie the last mux output and the second FB inverter output to VDD, their idle level, so FB stays low while the supply ramps.
Cpower_early6 early6_b VDD {1f*cscale}
Cpower_fb2 do_fb2_b VDD {2f*cscale}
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
