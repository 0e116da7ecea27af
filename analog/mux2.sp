* Edge select multiplexer
* Transmission gates, A when S is low
.subckt mux2 A B S S_b Y VDD VSS
Nnpass_a A S_b Y VSS nmos_rvt l=20n nfin=2    $ 2 fins: drives three unit inputs of the next stage
Nppass_a A S Y VDD pmos_rvt l=20n nfin=2      $ same as the n side, so rise and fall match
Nnpass_b B S Y VSS nmos_rvt l=20n nfin=2      $ identical to the A path
Nppass_b B S_b Y VDD pmos_rvt l=20n nfin=2    $ identical to the A path
Cw_Y Y VSS {cwire*cscale}
.ends mux2
