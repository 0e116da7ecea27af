* Differential to single-ended clock buffer
.subckt d2s INP INN OUT VDD VSS

* first stage with latch
Nfirst_pp first_n INP VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins, input load on the tap buffer
Nfirst_np first_n INP VSS VSS nmos_lvt l=20n nfin=4 $ as Nfirst_pp
Nfirst_pn first_p INN VDD VDD pmos_lvt l=20n nfin=4 $ as Nfirst_pp
Nfirst_nn first_p INN VSS VSS nmos_lvt l=20n nfin=4 $ as Nfirst_pp
Nlatch1_pp first_p first_n VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins, equal to the inverter, so both sides switch together
Nlatch1_np first_p first_n VSS VSS nmos_lvt l=20n nfin=4 $ as Nlatch1_pp
Nlatch1_pn first_n first_p VDD VDD pmos_lvt l=20n nfin=4 $ as Nlatch1_pp
Nlatch1_nn first_n first_p VSS VSS nmos_lvt l=20n nfin=4 $ as Nlatch1_pp

* second stage with latch
Nsecond_pp second_p first_n VDD VDD pmos_lvt l=20n nfin=10 $ 10 fins, fan-out of about 3
Nsecond_np second_p first_n VSS VSS nmos_lvt l=20n nfin=10 $ as Nsecond_pp
Nsecond_pn second_n first_p VDD VDD pmos_lvt l=20n nfin=10 $ as Nsecond_pp
Nsecond_nn second_n first_p VSS VSS nmos_lvt l=20n nfin=10 $ as Nsecond_pp
Nlatch2_pp second_p second_n VDD VDD pmos_lvt l=20n nfin=10 $ 10 fins, as Nlatch1_pp
Nlatch2_np second_p second_n VSS VSS nmos_lvt l=20n nfin=10 $ as Nlatch2_pp
Nlatch2_pn second_n second_p VDD VDD pmos_lvt l=20n nfin=10 $ as Nlatch2_pp
Nlatch2_nn second_n second_p VSS VSS nmos_lvt l=20n nfin=10 $ as Nlatch2_pp

* spine driver and matching dummy
Ndrive_p OUT second_n VDD VDD pmos_lvt l=20n nfin=28 $ 28 fins, 30 fF spine with 10 ps edges
Ndrive_n OUT second_n VSS VSS nmos_lvt l=20n nfin=24 $ 24 fins, sized for equal rise and fall
Ndummy_p dummy second_p VDD VDD pmos_lvt l=20n nfin=28 $ as Ndrive_p, equal load on second_p
Ndummy_n dummy second_p VSS VSS nmos_lvt l=20n nfin=24 $ as Ndrive_n

* wire loads
Cw_first_p first_p VSS {cwire*cscale}
Cw_first_n first_n VSS {cwire*cscale}
Cw_second_p second_p VSS {cwire*cscale}
Cw_second_n second_n VSS {cwire*cscale}
Cw_dummy dummy VSS {cwire*cscale}
Cw_out OUT VSS {cwire*cscale}
.ends d2s
