* Code latch
* Static, transparent while EN is high; Q follows D
.subckt code_latch D EN EN_b Q Q_b VDD VSS
Nnin di_code_b D VSS VSS nmos_rvt l=20n nfin=1        $ 1 fin: input inverter, one gate load on the logic
Npin di_code_b D VDD VDD pmos_rvt l=20n nfin=1        $ 1 fin: input inverter

* write gate
Nnwrite di_code_b EN vstore VSS nmos_rvt l=20n nfin=1    $ 1 fin: overwrites the keeper within the enable pulse
Npwrite di_code_b EN_b vstore VDD pmos_rvt l=20n nfin=1  $ 1 fin: full swing with the n side

Nnout Q vstore VSS VSS nmos_rvt l=20n nfin=2     $ 2 fins: four mux gates
Npout Q vstore VDD VDD pmos_rvt l=20n nfin=2     $ 2 fins: four mux gates
Nnout_b Q_b Q VSS VSS nmos_rvt l=20n nfin=2      $ 2 fins: four mux gates
Npout_b Q_b Q VDD VDD pmos_rvt l=20n nfin=2      $ 2 fins: four mux gates

* keeper
Nnkeep Q_b EN_b vstore VSS nmos_rvt l=20n nfin=1    $ 1 fin: holds the code between pulses
Npkeep Q_b EN vstore VDD pmos_rvt l=20n nfin=1      $ 1 fin: holds the code between pulses
Cw_di_code_b di_code_b VSS {cwire*cscale}
Cw_vstore vstore VSS {cwire*cscale}
Cw_Q Q VSS {cwire*cscale}
Cw_Q_b Q_b VSS {cwire*cscale}
.ends code_latch
