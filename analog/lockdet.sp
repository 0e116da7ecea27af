* lock sampler
* UP is sampled 90 ps after REF rises (72 to 114 ps over corners) and DN as long after FB; PHASE_OK is high when both samples are low

.subckt lockdet REF FB UP DN PHASE_OK VDD VSS

* sample clock delays
* Each delay is an ideal resistor into an NMOS gate, which holds within a few percent over
* corners, then two inverters that restore the edge.
Rref_delay  REF          vref_delay   {100k*rscale}
Nnref_cap   VSS          vref_delay   VSS          VSS  nmos_rvt l=20n nfin=24  $ 24 fins: delay capacitance
Nnref_inv1  di_ref_late_b vref_delay  VSS          VSS  nmos_lvt l=20n nfin=1   $ 1 fin: edge restore
Npref_inv1  di_ref_late_b vref_delay  VDD          VDD  pmos_lvt l=20n nfin=1   $ 1 fin: same
Nnref_inv2  di_ref_late  di_ref_late_b VSS         VSS  nmos_lvt l=20n nfin=2   $ 2 fins: drives five flop gates
Npref_inv2  di_ref_late  di_ref_late_b VDD         VDD  pmos_lvt l=20n nfin=2   $ 2 fins: same
Rfb_delay   FB           vfb_delay    {100k*rscale}
Nnfb_cap    VSS          vfb_delay    VSS          VSS  nmos_rvt l=20n nfin=24  $ 24 fins: same as the REF delay
Nnfb_inv1   di_fb_late_b vfb_delay    VSS          VSS  nmos_lvt l=20n nfin=1   $ 1 fin: same
Npfb_inv1   di_fb_late_b vfb_delay    VDD          VDD  pmos_lvt l=20n nfin=1   $ 1 fin: same
Nnfb_inv2   di_fb_late   di_fb_late_b VSS          VSS  nmos_lvt l=20n nfin=2   $ 2 fins: same
Npfb_inv2   di_fb_late   di_fb_late_b VDD          VDD  pmos_lvt l=20n nfin=2   $ 2 fins: same

* UP sample, true single-phase clocked flop
Npup_d      di_up_p1     UP           VDD          VDD  pmos_lvt l=20n nfin=1   $ 1 fin: input stage, light load on the detector
Npup_ck1    di_up_x      di_ref_late  di_up_p1     VDD  pmos_lvt l=20n nfin=1   $ 1 fin: same
Nnup_d      di_up_x      UP           VSS          VSS  nmos_lvt l=20n nfin=1   $ 1 fin: same
Npup_ck2    di_up_y      di_ref_late  VDD          VDD  pmos_lvt l=20n nfin=1   $ 1 fin: precharge
Nnup_x      di_up_y      di_up_x      di_up_n2     VSS  nmos_lvt l=20n nfin=2   $ 2 fins: two-high stack
Nnup_ck2    di_up_n2     di_ref_late  VSS          VSS  nmos_lvt l=20n nfin=2   $ 2 fins: same
Npup_y      do_up_ok     di_up_y      VDD          VDD  pmos_lvt l=20n nfin=1   $ 1 fin: output stage, high when UP was low
Nnup_ck3    do_up_ok     di_ref_late  di_up_n3     VSS  nmos_lvt l=20n nfin=2   $ 2 fins: two-high stack
Nnup_y      di_up_n3     di_up_y      VSS          VSS  nmos_lvt l=20n nfin=2   $ 2 fins: same

* DN sample, same flop
Npdn_d      di_dn_p1     DN           VDD          VDD  pmos_lvt l=20n nfin=1   $ 1 fin: same as the UP flop
Npdn_ck1    di_dn_x      di_fb_late   di_dn_p1     VDD  pmos_lvt l=20n nfin=1   $ 1 fin: same
Nndn_d      di_dn_x      DN           VSS          VSS  nmos_lvt l=20n nfin=1   $ 1 fin: same
Npdn_ck2    di_dn_y      di_fb_late   VDD          VDD  pmos_lvt l=20n nfin=1   $ 1 fin: same
Nndn_x      di_dn_y      di_dn_x      di_dn_n2     VSS  nmos_lvt l=20n nfin=2   $ 2 fins: same
Nndn_ck2    di_dn_n2     di_fb_late   VSS          VSS  nmos_lvt l=20n nfin=2   $ 2 fins: same
Npdn_y      do_dn_ok     di_dn_y      VDD          VDD  pmos_lvt l=20n nfin=1   $ 1 fin: same
Nndn_ck3    do_dn_ok     di_fb_late   di_dn_n3     VSS  nmos_lvt l=20n nfin=2   $ 2 fins: same
Nndn_y      di_dn_n3     di_dn_y      VSS          VSS  nmos_lvt l=20n nfin=2   $ 2 fins: same

* both samples low
Npok_up     do_ok_b      do_up_ok     VDD          VDD  pmos_lvt l=20n nfin=1   $ 1 fin: static output
Npok_dn     do_ok_b      do_dn_ok     VDD          VDD  pmos_lvt l=20n nfin=1   $ 1 fin: same
Nnok_up     do_ok_b      do_up_ok     di_ok_mid    VSS  nmos_lvt l=20n nfin=2   $ 2 fins: two-high stack
Nnok_dn     di_ok_mid    do_dn_ok     VSS          VSS  nmos_lvt l=20n nfin=2   $ 2 fins: same
Nnok_inv    PHASE_OK     do_ok_b      VSS          VSS  nmos_lvt l=20n nfin=2   $ 2 fins: drives the logic input
Npok_inv    PHASE_OK     do_ok_b      VDD          VDD  pmos_lvt l=20n nfin=2   $ 2 fins: same

* wire loads
Cw_vref_delay     vref_delay     VSS {cwire*cscale}
Cw_di_ref_late_b  di_ref_late_b  VSS {cwire*cscale}
Cw_di_ref_late    di_ref_late    VSS {cwire*cscale}
Cw_vfb_delay      vfb_delay      VSS {cwire*cscale}
Cw_di_fb_late_b   di_fb_late_b   VSS {cwire*cscale}
Cw_di_fb_late     di_fb_late     VSS {cwire*cscale}
Cw_di_up_p1       di_up_p1       VSS {cwire*cscale}
Cw_di_up_x        di_up_x        VSS {cwire*cscale}
Cw_di_up_y        di_up_y        VSS {cwire*cscale}
Cw_di_up_n2       di_up_n2       VSS {cwire*cscale}
Cw_do_up_ok       do_up_ok       VSS {cwire*cscale}
Cw_di_up_n3       di_up_n3       VSS {cwire*cscale}
Cw_di_dn_p1       di_dn_p1       VSS {cwire*cscale}
Cw_di_dn_x        di_dn_x        VSS {cwire*cscale}
Cw_di_dn_y        di_dn_y        VSS {cwire*cscale}
Cw_di_dn_n2       di_dn_n2       VSS {cwire*cscale}
Cw_do_dn_ok       do_dn_ok       VSS {cwire*cscale}
Cw_di_dn_n3       di_dn_n3       VSS {cwire*cscale}
Cw_do_ok_b        do_ok_b        VSS {cwire*cscale}
Cw_di_ok_mid      di_ok_mid      VSS {cwire*cscale}
Cw_PHASE_OK       PHASE_OK       VSS {cwire*cscale}

.ends lockdet
