* Vaucher divider, moduli 8 to 31
* Four div23 cells; DIVOUT is the first cell's modulus output, high one input period per cycle
.subckt divider CKIN MOD4 MOD3 MOD2 MOD1 MOD0 DIVOUT VDD VSS

* buffer modulus bits
Npin0 di_mod0_b MOD0 VDD VDD pmos_rvt l=20n nfin=1                    $ 1 fin: quasi-static bit, two gates
Nnin0 di_mod0_b MOD0 VSS VSS nmos_rvt l=20n nfin=1                    $ 1 fin: as above
Npin1 di_mod1_b MOD1 VDD VDD pmos_rvt l=20n nfin=1                    $ 1 fin: as above
Nnin1 di_mod1_b MOD1 VSS VSS nmos_rvt l=20n nfin=1                    $ 1 fin: as above
Npin2 di_mod2_b MOD2 VDD VDD pmos_rvt l=20n nfin=1                    $ 1 fin: as above
Nnin2 di_mod2_b MOD2 VSS VSS nmos_rvt l=20n nfin=1                    $ 1 fin: as above
Npin3 di_mod3_b MOD3 VDD VDD pmos_rvt l=20n nfin=1                    $ 1 fin: as above
Nnin3 di_mod3_b MOD3 VSS VSS nmos_rvt l=20n nfin=1                    $ 1 fin: as above
Npin4 di_mod4_b MOD4 VDD VDD pmos_rvt l=20n nfin=1                    $ 1 fin: five gates
Nnin4 di_mod4_b MOD4 VSS VSS nmos_rvt l=20n nfin=1                    $ 1 fin: as above
Npext di_mod4 di_mod4_b VDD VDD pmos_rvt l=20n nfin=1                 $ 1 fin: true MOD4 for the range gate
Nnext di_mod4 di_mod4_b VSS VSS nmos_rvt l=20n nfin=1                 $ 1 fin: as above

* extend the range: modin2 = M3 or not MOD4
Npext_m modin2 modout3_b VDD VDD pmos_rvt l=20n nfin=1                $ 1 fin: NAND of M3_b and MOD4, slow cell
Npext_mod modin2 di_mod4 VDD VDD pmos_rvt l=20n nfin=1                $ 1 fin: as above
Nnext_m modin2 modout3_b next_stack VSS nmos_rvt l=20n nfin=2         $ 2 fins: two-high stack
Nnext_mod next_stack di_mod4 VSS VSS nmos_rvt l=20n nfin=2            $ 2 fins: as above
Npext_inv modin2_b modin2 VDD VDD pmos_rvt l=20n nfin=1               $ 1 fin: complement for the toggle flop
Nnext_inv modin2_b modin2 VSS VSS nmos_rvt l=20n nfin=1               $ 1 fin: as above

* chain the cells
* The last cell is held in its first state while MOD4 is low, so it restarts in step with the chain at the 15 to 16 crossing.
xcell0 CKIN modout1 modout1_b di_mod0_b VSS ck1 DIVOUT divout_b VDD VSS div23
xcell1 ck1 modout2 modout2_b di_mod1_b VSS ck2 modout1 modout1_b VDD VSS div23
xcell2 ck2 modin2 modin2_b di_mod2_b VSS ck3 modout2 modout2_b VDD VSS div23
xcell3 ck3 di_mod4 di_mod4_b di_mod3_b di_mod4_b ck4 modout3 modout3_b VDD VSS div23

* add wire loads (cell outputs carry theirs inside div23)
Cw_di_mod0_b di_mod0_b VSS {cwire*cscale}
Cw_di_mod1_b di_mod1_b VSS {cwire*cscale}
Cw_di_mod2_b di_mod2_b VSS {cwire*cscale}
Cw_di_mod3_b di_mod3_b VSS {cwire*cscale}
Cw_di_mod4_b di_mod4_b VSS {cwire*cscale}
Cw_di_mod4 di_mod4 VSS {cwire*cscale}
Cw_modin2 modin2 VSS {cwire*cscale}
Cw_modin2_b modin2_b VSS {cwire*cscale}
Cw_next_stack next_stack VSS {cwire*cscale}
.ends divider
