* Three-phase generator
* Three matched retime_ff flops; P0, P05 and P1 each see one flop or buffer input plus the converter
.subckt phase3 DIVOUT CK CKB P0 P05 P1 FBCLK VDD VSS

* retime at 0, 0.5 and 1 period
xflop0 DIVOUT CK P0 VDD VSS retime_ff
xflop05 P0 CKB P05 VDD VSS retime_ff
xflop1 P05 CK P1 VDD VSS retime_ff

* match the CKB load
* This flop matches the clock load of CKB to that of CK (two flops each), so the two clock buffers keep the same edge delay.
xdummy VSS CKB dummy_q VDD VSS retime_ff

* buffer FBCLK
* The first inverter repeats a flop's D input, so P1 is loaded exactly like P0 and P05.
Npfb_in fbclk_b P1 VDD VDD pmos_rvt l=20n nfin=2                $ 2 fins: same gate load as a retime_ff D input
Nnfb_in fbclk_b P1 VSS VSS nmos_rvt l=20n nfin=2                $ 2 fins: as above
Npfb_out FBCLK fbclk_b VDD VDD pmos_rvt l=20n nfin=3            $ 3 fins: 1 fF bridge and wire within 15 ps
Nnfb_out FBCLK fbclk_b VSS VSS nmos_rvt l=20n nfin=3            $ 3 fins: as above

* add wire loads (flop outputs carry theirs inside retime_ff)
Cw_fbclk_b fbclk_b VSS {cwire*cscale}
Cw_FBCLK FBCLK VSS {cwire*cscale}
.ends phase3
