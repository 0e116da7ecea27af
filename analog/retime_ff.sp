* TSPC retiming flop
* Rising-edge D flop, true output; clock to Q 19 ps rising and 25 ps falling at ss into two 2 fin inverters
.subckt retime_ff D CK Q VDD VSS

* sample D while CK is low
Npin_d in_pd D VDD VDD pmos_rvt l=20n nfin=2                   $ 2 fins: D load matches the FBCLK buffer
Npin_clk in_x CK in_pd VDD pmos_rvt l=20n nfin=2                $ 2 fins: next to in_x so the stack node cannot charge it while CK is high
Nnin_d in_x D VSS VSS nmos_rvt l=20n nfin=2                     $ 2 fins: D load matches the FBCLK buffer

* precharge and evaluate
Nppre in_y CK VDD VDD pmos_rvt l=20n nfin=2                     $ 2 fins: precharge within the low phase
Nneval in_y in_x in_ny VSS nmos_rvt l=20n nfin=4                $ 4 fins: in_y falls before the output stack can pull q_b down with D low
Nnclk in_ny CK VSS VSS nmos_rvt l=20n nfin=4                    $ 4 fins: as above; at 2 fins Q bumped 15% of vdd at ss with doubled wires

* hold while CK is low
Npout q_b in_y VDD VDD pmos_rvt l=20n nfin=2                    $ 2 fins: drives the output inverter
Nnoutclk q_b CK out_nq VSS nmos_rvt l=20n nfin=2                $ 2 fins: two-high stack
Nnout out_nq in_y VSS VSS nmos_rvt l=20n nfin=2                 $ 2 fins: as above

* buffer output
Npq Q q_b VDD VDD pmos_rvt l=20n nfin=3                         $ 3 fins: converter input, next flop and wire within 15 ps
Nnq Q q_b VSS VSS nmos_rvt l=20n nfin=3                         $ 3 fins: as above

* add wire loads
Cw_in_pd in_pd VSS {cwire*cscale}
Cw_in_x in_x VSS {cwire*cscale}
Cw_in_y in_y VSS {cwire*cscale}
Cw_in_ny in_ny VSS {cwire*cscale}
Cw_out_nq out_nq VSS {cwire*cscale}
Cw_q_b q_b VSS {cwire*cscale}
Cw_Q Q VSS {cwire*cscale}
.ends retime_ff
