* Ring oscillator tap buffer
.subckt vco_tap in out VDD VSS
Nfirst_p mid in VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins, light load on the ring node
Nfirst_n mid in VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins, as Nfirst_p
Nsecond_p out mid VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins, drives about 2 fF with 10 ps edges
Nsecond_n out mid VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins, as Nsecond_p
Cw_mid mid VSS {cwire*cscale}
Cw_out out VSS {cwire*cscale}
.ends vco_tap
