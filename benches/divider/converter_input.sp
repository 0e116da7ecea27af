* Converter input stand-in
.subckt converter_input A VDD VSS
Np y A VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: the converter's input inverter on each phase
Nn y A VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: as above
Cw_y y VSS {cwire*cscale}
.ends converter_input
