* Three-phase generator
* P0, P05 and P1 rise 0, 0.5 and 1 period after the retiming edge and stay high for two periods
.subckt phase3 DIVOUT CK CKB P0 P05 P1 FBCLK VDD VSS

* retime DIVOUT
xflop0 DIVOUT CK divout_q VDD VSS retime_ff

* stretch to two periods
* The P0 flop samples DIVOUT OR its retimed copy, so it captures at the retiming edge and at the next one.
* P0 then comes straight from a flop like P05 and P1, and its rising edge carries no gate delay.
Npor_a vor_stack DIVOUT VDD VDD pmos_rvt l=20n nfin=2           $ 2 fins: series pair, rise well inside half a period
Npor_b stretch_b divout_q vor_stack VDD pmos_rvt l=20n nfin=2   $ 2 fins: as above
Nnor_a stretch_b DIVOUT VSS VSS nmos_rvt l=20n nfin=1           $ 1 fin: parallel pull-down
Nnor_b stretch_b divout_q VSS VSS nmos_rvt l=20n nfin=1         $ 1 fin: as above
Npstretch stretch stretch_b VDD VDD pmos_rvt l=20n nfin=2       $ 2 fins: drives one flop D input
Nnstretch stretch stretch_b VSS VSS nmos_rvt l=20n nfin=2       $ 2 fins: as above

* retime at 0, 0.5 and 1 period
xflop_p0 stretch CK P0 VDD VSS retime_ff
xflop05 P0 CKB P05 VDD VSS retime_ff
xflop1 P05 CK P1 VDD VSS retime_ff

* match the CKB load
* CK clocks three flops, so CKB clocks two dummies with D tied low beside xflop05 to keep both clock buffers at the same delay.
xdummy_a VSS CKB dummy_a VDD VSS retime_ff
xdummy_b VSS CKB dummy_b VDD VSS retime_ff

* buffer FBCLK
* The first inverter repeats a flop's D input, so P1 is loaded exactly like P0 and P05.
Npfb_in fbclk_b P1 VDD VDD pmos_rvt l=20n nfin=2                $ 2 fins: same gate load as a retime_ff D input
Nnfb_in fbclk_b P1 VSS VSS nmos_rvt l=20n nfin=2                $ 2 fins: as above
Npfb_out FBCLK fbclk_b VDD VDD pmos_rvt l=20n nfin=3            $ 3 fins: 1 fF bridge and wire within 15 ps
Nnfb_out FBCLK fbclk_b VSS VSS nmos_rvt l=20n nfin=3            $ 3 fins: as above

* add wire loads (flop outputs carry theirs inside retime_ff)
Cw_vor_stack vor_stack VSS {cwire*cscale}
Cw_stretch_b stretch_b VSS {cwire*cscale}
Cw_stretch stretch VSS {cwire*cscale}
Cw_fbclk_b fbclk_b VSS {cwire*cscale}
Cw_FBCLK FBCLK VSS {cwire*cscale}
.ends phase3
