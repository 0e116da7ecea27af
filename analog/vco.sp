* Ring oscillator
.subckt vco VCTRL EN BAND3 BAND2 BAND1 BAND0 OUTP OUTN DIVCK PHCK PHCKB VDD VSS

* enable buffers
Nen_p di_stop EN VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins, input inverter
Nen_n di_stop EN VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins, input inverter
Nrun_p di_run di_stop VDD VDD pmos_lvt l=20n nfin=107 $ 107 fins, drives tail gates and stop devices
Nrun_n di_run di_stop VSS VSS nmos_lvt l=20n nfin=107 $ as Nrun_p

* band gates
Ncap0_pa di_cap0 BAND0 VDD VDD pmos_lvt l=20n nfin=11 $ 11 fins, NAND with run, closes every switch while stopped
Ncap0_pb di_cap0 di_run VDD VDD pmos_lvt l=20n nfin=11 $ as Ncap0_pa
Ncap0_na di_cap0 BAND0 ncap0 VSS nmos_lvt l=20n nfin=11 $ as Ncap0_pa
Ncap0_nb ncap0 di_run VSS VSS nmos_lvt l=20n nfin=11 $ as Ncap0_pa
Ncap1_pa di_cap1 BAND1 VDD VDD pmos_lvt l=20n nfin=11 $ 11 fins, NAND with run, closes every switch while stopped
Ncap1_pb di_cap1 di_run VDD VDD pmos_lvt l=20n nfin=11 $ as Ncap1_pa
Ncap1_na di_cap1 BAND1 ncap1 VSS nmos_lvt l=20n nfin=11 $ as Ncap1_pa
Ncap1_nb ncap1 di_run VSS VSS nmos_lvt l=20n nfin=11 $ as Ncap1_pa
Ncap2_pa di_cap2 BAND2 VDD VDD pmos_lvt l=20n nfin=11 $ 11 fins, NAND with run, closes every switch while stopped
Ncap2_pb di_cap2 di_run VDD VDD pmos_lvt l=20n nfin=11 $ as Ncap2_pa
Ncap2_na di_cap2 BAND2 ncap2 VSS nmos_lvt l=20n nfin=11 $ as Ncap2_pa
Ncap2_nb ncap2 di_run VSS VSS nmos_lvt l=20n nfin=11 $ as Ncap2_pa
Ncap3_pa di_cap3 BAND3 VDD VDD pmos_lvt l=20n nfin=11 $ 11 fins, NAND with run, closes every switch while stopped
Ncap3_pb di_cap3 di_run VDD VDD pmos_lvt l=20n nfin=11 $ as Ncap3_pa
Ncap3_na di_cap3 BAND3 ncap3 VSS nmos_lvt l=20n nfin=11 $ as Ncap3_pa
Ncap3_nb ncap3 di_run VSS VSS nmos_lvt l=20n nfin=11 $ as Ncap3_pa

* ring, stage 4 output crossed into stage 1
Xstage1 ring4n ring4p ring1p ring1n VCTRL di_run di_cap3 di_cap2 di_cap1 di_cap0 VDD VSS vco_stage
Xstage2 ring1p ring1n ring2p ring2n VCTRL di_run di_cap3 di_cap2 di_cap1 di_cap0 VDD VSS vco_stage
Xstage3 ring2p ring2n ring3p ring3n VCTRL di_run di_cap3 di_cap2 di_cap1 di_cap0 VDD VSS vco_stage
Xstage4 ring3p ring3n ring4p ring4n VCTRL di_run di_cap3 di_cap2 di_cap1 di_cap0 VDD VSS vco_stage

* stop state
* Every node is pulled high and every tail is open, so no stopped node has a path to VSS.
* A pulled-down node would ground its stage's tail through its own inverter and draw current.
Nstop_1p ring1p di_run VDD VDD pmos_lvt l=20n nfin=54 $ 54 fins, sets the stopped state within about 1 ns
Nstop_1n ring1n di_run VDD VDD pmos_lvt l=20n nfin=54 $ as Nstop_1p
Nstop_2p ring2p di_run VDD VDD pmos_lvt l=20n nfin=54 $ as Nstop_1p
Nstop_2n ring2n di_run VDD VDD pmos_lvt l=20n nfin=54 $ as Nstop_1p
Nstop_3p ring3p di_run VDD VDD pmos_lvt l=20n nfin=54 $ as Nstop_1p
Nstop_3n ring3n di_run VDD VDD pmos_lvt l=20n nfin=54 $ as Nstop_1p
Nstop_4p ring4p di_run VDD VDD pmos_lvt l=20n nfin=54 $ as Nstop_1p
Nstop_4n ring4n di_run VDD VDD pmos_lvt l=20n nfin=54 $ as Nstop_1p

* taps
* DIVCK and PHCK share ring3p through equal buffers. PHCKB and a dummy sit on ring3n, so both nodes carry the same load.
* The OUTP tap is gated by the run line. A stopped ring holds every node high, so OUTP falls and OUTN stays high,
* which puts d2s in its own static state with CLKOUT low instead of letting its latches fight its inputs.
Xtap_outp ring1p di_run OUTP VDD VSS vco_tap
Xtap_outn ring1n VDD OUTN VDD VSS vco_tap
Xtap_divck ring3p VDD DIVCK VDD VSS vco_tap
Xtap_phck ring3p VDD PHCK VDD VSS vco_tap
Xtap_phckb ring3n VDD PHCKB VDD VSS vco_tap
Xtap_dummy ring3n VDD dummy VDD VSS vco_tap

* wire loads (ring nodes and tap outputs carry theirs in vco_stage and vco_tap)
Cw_di_stop di_stop VSS {cwire*cscale}
Cw_di_run di_run VSS {cwire*cscale}
Cw_di_cap0 di_cap0 VSS {cwire*cscale}
Cw_di_cap1 di_cap1 VSS {cwire*cscale}
Cw_di_cap2 di_cap2 VSS {cwire*cscale}
Cw_di_cap3 di_cap3 VSS {cwire*cscale}
Cw_ncap0 ncap0 VSS {cwire*cscale}
Cw_ncap1 ncap1 VSS {cwire*cscale}
Cw_ncap2 ncap2 VSS {cwire*cscale}
Cw_ncap3 ncap3 VSS {cwire*cscale}
.ends vco
