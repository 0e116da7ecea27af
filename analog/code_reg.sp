* Converter code register
* Loads CODE on the rising edge of TAIL_b, the converter's code clock, with a 50 ps enable pulse at tt
.subckt code_reg CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TAIL_b
+ SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 SEL6_b SEL5_b SEL4_b SEL3_b SEL2_b SEL1_b SEL0_b VDD VSS

* tail edge
Nntail do_tail TAIL_b VSS VSS nmos_rvt l=20n nfin=2    $ 2 fins: load on the code clock
Nptail do_tail TAIL_b VDD VDD pmos_rvt l=20n nfin=2    $ 2 fins: load on the code clock

* pulse width delay
Nndelay1 do_delay1 do_tail VSS VSS nmos_rvt l=20n nfin=1      $ 1 fin: three slow stages set the pulse width
Npdelay1 do_delay1 do_tail VDD VDD pmos_rvt l=20n nfin=1      $ 1 fin
Nndelay2 do_delay2 do_delay1 VSS VSS nmos_rvt l=20n nfin=1    $ 1 fin
Npdelay2 do_delay2 do_delay1 VDD VDD pmos_rvt l=20n nfin=1    $ 1 fin
Nndelay3 do_delay3_b do_delay2 VSS VSS nmos_rvt l=20n nfin=1  $ 1 fin
Npdelay3 do_delay3_b do_delay2 VDD VDD pmos_rvt l=20n nfin=1  $ 1 fin
Cdelay1 do_delay1 VSS {1f*cscale}
Cdelay2 do_delay2 VSS {1f*cscale}

* enable pulse
Npnor_a vnor do_tail VDD VDD pmos_rvt l=20n nfin=2            $ 2 fins: series pair drives 14 gates
Npnor_b do_enable do_delay3_b vnor VDD pmos_rvt l=20n nfin=2  $ 2 fins: series pair drives 14 gates
Nnnor_a do_enable do_tail VSS VSS nmos_rvt l=20n nfin=1       $ 1 fin
Nnnor_b do_enable do_delay3_b VSS VSS nmos_rvt l=20n nfin=1   $ 1 fin
Nnenable do_enable_b do_enable VSS VSS nmos_rvt l=20n nfin=2  $ 2 fins: 14 gates
Npenable do_enable_b do_enable VDD VDD pmos_rvt l=20n nfin=2  $ 2 fins: 14 gates

* code bits
xlatch6 CODE6 do_enable do_enable_b SEL6 SEL6_b VDD VSS code_latch
xlatch5 CODE5 do_enable do_enable_b SEL5 SEL5_b VDD VSS code_latch
xlatch4 CODE4 do_enable do_enable_b SEL4 SEL4_b VDD VSS code_latch
xlatch3 CODE3 do_enable do_enable_b SEL3 SEL3_b VDD VSS code_latch
xlatch2 CODE2 do_enable do_enable_b SEL2 SEL2_b VDD VSS code_latch
xlatch1 CODE1 do_enable do_enable_b SEL1 SEL1_b VDD VSS code_latch
xlatch0 CODE0 do_enable do_enable_b SEL0 SEL0_b VDD VSS code_latch

Cw_do_tail do_tail VSS {cwire*cscale}
Cw_do_delay1 do_delay1 VSS {cwire*cscale}
Cw_do_delay2 do_delay2 VSS {cwire*cscale}
Cw_do_delay3_b do_delay3_b VSS {cwire*cscale}
Cw_vnor vnor VSS {cwire*cscale}
Cw_do_enable do_enable VSS {cwire*cscale}
Cw_do_enable_b do_enable_b VSS {cwire*cscale}
.ends code_reg
