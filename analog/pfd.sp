* tristate phase-frequency detector
* reset pulse 33 ps at tt, 40 ps at ss and 28 ps at ff, set mostly by a resistor into gate capacitance

.subckt pfd REF FB UP UPB DN DNB VDD VSS

* up flop, clocked by REF
Npup_rst   di_up_mid  do_rst  VDD         VDD  pmos_lvt l=20n nfin=2  $ 2 fins: recharges the set node within half a REF period
Npup_clk   di_up_pre  REF     di_up_mid   VDD  pmos_lvt l=20n nfin=2  $ 2 fins: in series with the reset PMOS
Nnup_rst   di_up_pre  do_rst  VSS         VSS  nmos_slvt l=20n nfin=4  $ 4 fins: discharges the set node fast, part of the reset loop
Npup_out   do_up_b    di_up_pre VDD       VDD  pmos_slvt l=20n nfin=4  $ 4 fins: clears UP, part of the reset loop
Nnup_set   do_up_b    di_up_pre di_up_low VSS  nmos_lvt l=20n nfin=3  $ 3 fins: two-high stack pulls down on REF
Nnup_clk   di_up_low  REF     VSS         VSS  nmos_lvt l=20n nfin=3  $ 3 fins: matches the set stack
Npup_keep  do_up_b    UP      VDD         VDD  pmos_rvt l=20n nfin=1  $ 1 fin: weak keeper, so the node is static while REF is low
Nnup_keep  do_up_b    UP      VSS         VSS  nmos_rvt l=40n nfin=1  $ 1 fin, 40 nm: holds UP asserted after REF falls, weak against the reset
Npup_hold  di_up_pre  do_up_b VDD         VDD  pmos_rvt l=40n nfin=1  $ 1 fin, 40 nm: holds the set node against reset-device leakage while UP is asserted
Nnup_inv   UP         do_up_b VSS         VSS  nmos_slvt l=20n nfin=4  $ 4 fins: drives the pump switches, the reset gate and the lock sampler
Npup_inv   UP         do_up_b VDD         VDD  pmos_slvt l=20n nfin=4  $ 4 fins: same
Nnup_cmp   UPB        UP      VSS         VSS  nmos_lvt l=20n nfin=2  $ 2 fins: complement for the steering pair
Npup_cmp   UPB        UP      VDD         VDD  pmos_lvt l=20n nfin=2  $ 2 fins: same

* down flop, clocked by FB
Npdn_rst   di_dn_mid  do_rst  VDD         VDD  pmos_lvt l=20n nfin=2  $ 2 fins: mirror of the up flop
Npdn_clk   di_dn_pre  FB      di_dn_mid   VDD  pmos_lvt l=20n nfin=2  $ 2 fins: same
Nndn_rst   di_dn_pre  do_rst  VSS         VSS  nmos_slvt l=20n nfin=4  $ 4 fins: same
Npdn_out   do_dn_b    di_dn_pre VDD       VDD  pmos_slvt l=20n nfin=4  $ 4 fins: same
Nndn_set   do_dn_b    di_dn_pre di_dn_low VSS  nmos_lvt l=20n nfin=3  $ 3 fins: same
Nndn_clk   di_dn_low  FB      VSS         VSS  nmos_lvt l=20n nfin=3  $ 3 fins: same
Npdn_keep  do_dn_b    DN      VDD         VDD  pmos_rvt l=20n nfin=1  $ 1 fin: same
Nndn_keep  do_dn_b    DN      VSS         VSS  nmos_rvt l=40n nfin=1  $ 1 fin, 40 nm: same
Npdn_hold  di_dn_pre  do_dn_b VDD         VDD  pmos_rvt l=40n nfin=1  $ 1 fin, 40 nm: same
Nndn_inv   DN         do_dn_b VSS         VSS  nmos_slvt l=20n nfin=4  $ 4 fins: same
Npdn_inv   DN         do_dn_b VDD         VDD  pmos_slvt l=20n nfin=4  $ 4 fins: same
Nndn_cmp   DNB        DN      VSS         VSS  nmos_lvt l=20n nfin=2  $ 2 fins: same
Npdn_cmp   DNB        DN      VDD         VDD  pmos_lvt l=20n nfin=2  $ 2 fins: same

* reset gate
Nnrst_a    do_rst_b   UP      di_rst_mid  VSS  nmos_slvt l=20n nfin=4  $ 4 fins: low output resistance against the delay resistor
Nnrst_b    di_rst_mid DN      VSS         VSS  nmos_slvt l=20n nfin=4  $ 4 fins: same
Nprst_a    do_rst_b   UP      VDD         VDD  pmos_slvt l=20n nfin=2  $ 2 fins: release edge is not timed
Nprst_b    do_rst_b   DN      VDD         VDD  pmos_slvt l=20n nfin=2  $ 2 fins: same

* reset delay
* The delay is an ideal resistor into the gate of an NMOS capacitor. Its charge above
* threshold grows at ff as fast as the resistor shrinks, so this part of the pulse holds
* within 2% over corners, while the gates around it change by nearly 2:1.
Rdelay     do_rst_b   vdelay  {12k*rscale}
Nncap      VSS        vdelay  VSS         VSS  nmos_rvt l=20n nfin=16  $ 16 fins: delay capacitance, NMOS only because a PMOS gate tracks the gates
Nnrst_inv  do_rst     vdelay  VSS         VSS  nmos_slvt l=20n nfin=2  $ 2 fins: release edge is not timed
Nprst_inv  do_rst     vdelay  VDD         VDD  pmos_slvt l=20n nfin=4  $ 4 fins: drives the reset gates, 12 fins

* wire loads
Cw_di_up_mid  di_up_mid  VSS {cwire*cscale}
Cw_di_up_pre  di_up_pre  VSS {cwire*cscale}
Cw_do_up_b    do_up_b    VSS {cwire*cscale}
Cw_di_up_low  di_up_low  VSS {cwire*cscale}
Cw_UP         UP         VSS {cwire*cscale}
Cw_UPB        UPB        VSS {cwire*cscale}
Cw_di_dn_mid  di_dn_mid  VSS {cwire*cscale}
Cw_di_dn_pre  di_dn_pre  VSS {cwire*cscale}
Cw_do_dn_b    do_dn_b    VSS {cwire*cscale}
Cw_di_dn_low  di_dn_low  VSS {cwire*cscale}
Cw_DN         DN         VSS {cwire*cscale}
Cw_DNB        DNB        VSS {cwire*cscale}
Cw_do_rst_b   do_rst_b   VSS {cwire*cscale}
Cw_di_rst_mid di_rst_mid VSS {cwire*cscale}
Cw_vdelay     vdelay     VSS {cwire*cscale}
Cw_do_rst     do_rst     VSS {cwire*cscale}

.ends pfd
