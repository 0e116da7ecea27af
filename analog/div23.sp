* TSPC 2/3 divider cell
* Two TSPC flops on CK rising; MODOUT follows CK by 16 ps rising and 22 ps falling at tt
.subckt div23 CK MODIN MODIN_B P_B HOLD CKOUT MODOUT MODOUT_B VDD VSS

* sample next A = (A_b and (M or MODIN_B)) or HOLD while CK is low
Nptoggle_hold toggle_phold HOLD VDD VDD pmos_rvt l=20n nfin=3            $ 3 fins: four-high stack must lift toggle_x within half an input period
Nptoggle_ab toggle_pnet ckout_b toggle_phold VDD pmos_rvt l=20n nfin=2  $ 2 fins: short path, back to state S0
Nptoggle_m toggle_pm MODOUT toggle_phold VDD pmos_rvt l=20n nfin=3      $ 3 fins: swallow path through two devices
Nptoggle_mb toggle_pnet MODIN_B toggle_pm VDD pmos_rvt l=20n nfin=3     $ 3 fins: as above
Nptoggle_clk toggle_x CK toggle_pnet VDD pmos_rvt l=20n nfin=3          $ 3 fins: next to toggle_x so stack charge cannot reach it while CK is high
Nntoggle_ab toggle_x ckout_b toggle_nab VSS nmos_rvt l=20n nfin=2       $ 2 fins: two-high stack
Nntoggle_m toggle_nab MODOUT VSS VSS nmos_rvt l=20n nfin=2              $ 2 fins: as above
Nntoggle_mb toggle_nab MODIN_B VSS VSS nmos_rvt l=20n nfin=2            $ 2 fins: as above
Nntoggle_hold toggle_x HOLD VSS VSS nmos_rvt l=20n nfin=1               $ 1 fin: static force, speed not needed

* evaluate and hold the toggle state
Nptoggle_pre toggle_y CK VDD VDD pmos_rvt l=20n nfin=2                 $ 2 fins: precharge within the low phase
Nntoggle_eval toggle_y toggle_x toggle_ny VSS nmos_rvt l=20n nfin=2    $ 2 fins: discharge within 10 ps
Nntoggle_clk toggle_ny CK VSS VSS nmos_rvt l=20n nfin=2                $ 2 fins: as above
Nptoggle_out ckout_b toggle_y VDD VDD pmos_rvt l=20n nfin=2            $ 2 fins: drives the CKOUT inverter and the first stages
Nntoggle_outclk ckout_b CK toggle_nq VSS nmos_rvt l=20n nfin=2         $ 2 fins: two-high stack
Nntoggle_out toggle_nq toggle_y VSS VSS nmos_rvt l=20n nfin=2          $ 2 fins: as above

* sample next M = MODIN and M_b and (A_b or P_B) while CK is low
Npmod_in mod_pnet MODIN VDD VDD pmos_rvt l=20n nfin=2                  $ 2 fins: single parallel device
Npmod_mb mod_pnet MODOUT_B VDD VDD pmos_rvt l=20n nfin=2               $ 2 fins: single parallel device
Npmod_ab mod_pab ckout_b VDD VDD pmos_rvt l=20n nfin=2                 $ 2 fins: series pair with P_B
Npmod_p mod_pnet P_B mod_pab VDD pmos_rvt l=20n nfin=2                 $ 2 fins: as above
Npmod_clk mod_x CK mod_pnet VDD pmos_rvt l=20n nfin=3                  $ 3 fins: next to mod_x, as in the toggle flop
Nnmod_in mod_x MODIN mod_n1 VSS nmos_rvt l=20n nfin=2                  $ 2 fins: three-high stack
Nnmod_mb mod_n1 MODOUT_B mod_n2 VSS nmos_rvt l=20n nfin=2              $ 2 fins: as above
Nnmod_ab mod_n2 ckout_b VSS VSS nmos_rvt l=20n nfin=2                  $ 2 fins: as above
Nnmod_p mod_n2 P_B VSS VSS nmos_rvt l=20n nfin=2                       $ 2 fins: as above

* evaluate and hold the modulus state
Npmod_pre mod_y CK VDD VDD pmos_rvt l=20n nfin=2                       $ 2 fins: precharge within the low phase
Nnmod_eval mod_y mod_x mod_ny VSS nmos_rvt l=20n nfin=2                $ 2 fins: discharge within 10 ps
Nnmod_clk mod_ny CK VSS VSS nmos_rvt l=20n nfin=2                      $ 2 fins: as above
Npmod_out MODOUT_B mod_y VDD VDD pmos_rvt l=20n nfin=2                 $ 2 fins: drives the MODOUT inverter and the next cell
Nnmod_outclk MODOUT_B CK mod_nq VSS nmos_rvt l=20n nfin=2              $ 2 fins: two-high stack
Nnmod_out mod_nq mod_y VSS VSS nmos_rvt l=20n nfin=2                   $ 2 fins: as above

* buffer outputs
Npckout CKOUT ckout_b VDD VDD pmos_rvt l=20n nfin=3                    $ 3 fins: clocks the next cell, eight clock gates
Nnckout CKOUT ckout_b VSS VSS nmos_rvt l=20n nfin=3                    $ 3 fins: as above
Npmodout MODOUT MODOUT_B VDD VDD pmos_rvt l=20n nfin=2                 $ 2 fins: four gates, or the retiming flop on DIVOUT
Nnmodout MODOUT MODOUT_B VSS VSS nmos_rvt l=20n nfin=2                 $ 2 fins: as above

* add wire loads
Cw_toggle_pnet toggle_pnet VSS {cwire*cscale}
Cw_toggle_phold toggle_phold VSS {cwire*cscale}
Cw_toggle_pm toggle_pm VSS {cwire*cscale}
Cw_toggle_x toggle_x VSS {cwire*cscale}
Cw_toggle_nab toggle_nab VSS {cwire*cscale}
Cw_toggle_y toggle_y VSS {cwire*cscale}
Cw_toggle_ny toggle_ny VSS {cwire*cscale}
Cw_toggle_nq toggle_nq VSS {cwire*cscale}
Cw_ckout_b ckout_b VSS {cwire*cscale}
Cw_mod_pnet mod_pnet VSS {cwire*cscale}
Cw_mod_pab mod_pab VSS {cwire*cscale}
Cw_mod_x mod_x VSS {cwire*cscale}
Cw_mod_n1 mod_n1 VSS {cwire*cscale}
Cw_mod_n2 mod_n2 VSS {cwire*cscale}
Cw_mod_y mod_y VSS {cwire*cscale}
Cw_mod_ny mod_ny VSS {cwire*cscale}
Cw_mod_nq mod_nq VSS {cwire*cscale}
Cw_MODOUT_B MODOUT_B VSS {cwire*cscale}
Cw_MODOUT MODOUT VSS {cwire*cscale}
Cw_CKOUT CKOUT VSS {cwire*cscale}
.ends div23
