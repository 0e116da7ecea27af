* Ring oscillator tap buffer
.subckt vco_tap in en out VDD VSS

* gate with en
Nfirst_p mid in VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins, light load on the ring node
Nfirst_en_p mid en VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins, holds mid high, so out low, while en is low
Nfirst_n mid in first_stack VSS nmos_lvt l=20n nfin=2 $ 2 fins, same ring-node load as an inverter
Nfirst_en_n first_stack en VSS VSS nmos_lvt l=20n nfin=6 $ 6 fins, wide so the stack falls nearly as fast as one device

* drive the load
Nsecond_p out mid VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins, drives about 2 fF with 10 ps edges
Nsecond_n out mid VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins, as Nsecond_p

* wire loads
Cw_mid mid VSS {cwire*cscale}
Cw_first_stack first_stack VSS {cwire*cscale}
Cw_out out VSS {cwire*cscale}
.ends vco_tap
