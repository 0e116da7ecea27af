* Schmitt trigger
* Inverting, six devices; trips at 0.44 V rising and 0.26 V falling at tt
.subckt schmitt A Y VDD VSS
Npup_outer vpstack A VDD VDD pmos_rvt l=20n nfin=2    $ 2 fins: drives a mux into three unit inputs
Npup_inner Y A vpstack VDD pmos_rvt l=20n nfin=2      $ matches the outer device
Npfeed vpstack Y VSS VDD pmos_rvt l=20n nfin=1        $ 1 fin: pulls the stack down to lower the falling trip level
Nndn_outer vnstack A VSS VSS nmos_rvt l=20n nfin=2    $ 2 fins: same drive as the pull-up
Nndn_inner Y A vnstack VSS nmos_rvt l=20n nfin=2      $ matches the outer device
Nnfeed vnstack Y VDD VSS nmos_rvt l=20n nfin=1        $ 1 fin: lifts the stack to raise the rising trip level
Cw_vpstack vpstack VSS {cwire*cscale}
Cw_vnstack vnstack VSS {cwire*cscale}
Cw_Y Y VSS {cwire*cscale}
.ends schmitt
