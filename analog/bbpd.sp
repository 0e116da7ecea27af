* bang-bang phase detector
* NAND mutual exclusion element, then a NAND set-reset latch that holds EARLY until the next decision

.subckt bbpd REF FB EARLY VDD VSS

* mutual exclusion element
* The two halves are identical and each request enters at the bottom of its stack, so the
* only offset left is threshold mismatch. A threshold offset on a request device becomes a
* time offset of its share over the slope of the REF or FB edge, and every fin on those
* pins slows the edge (about 0.4 ps of 20-80% rise a fin at ss), so the pins carry only the
* request devices that decide. Mismatch is drawn per device, so the deciding devices are
* split into single-fin devices in parallel to average their draws.
Npref_req     do_ref_b   REF        VDD         VDD  pmos_lvt l=20n nfin=1 $ 1 fin: only resets the output between decisions, and a larger device slows the pin's edge
Npref_fb_a    do_ref_b   do_fb_b    VDD         VDD  pmos_lvt l=20n nfin=1 $ 1 fin, one of two in parallel: cross-coupled, holds the losing side high, and its offset hardly moves the decision
Npref_fb_b    do_ref_b   do_fb_b    VDD         VDD  pmos_lvt l=20n nfin=1 $ same
Nnref_fb_a    do_ref_b   do_fb_b    di_ref_mid  VSS  nmos_lvt l=20n nfin=1 $ 1 fin, one of eight in parallel: cross-coupled, the second largest share of the offset
Nnref_fb_b    do_ref_b   do_fb_b    di_ref_mid  VSS  nmos_lvt l=20n nfin=1 $ same
Nnref_fb_c    do_ref_b   do_fb_b    di_ref_mid  VSS  nmos_lvt l=20n nfin=1 $ same
Nnref_fb_d    do_ref_b   do_fb_b    di_ref_mid  VSS  nmos_lvt l=20n nfin=1 $ same
Nnref_fb_e    do_ref_b   do_fb_b    di_ref_mid  VSS  nmos_lvt l=20n nfin=1 $ same
Nnref_fb_f    do_ref_b   do_fb_b    di_ref_mid  VSS  nmos_lvt l=20n nfin=1 $ same
Nnref_fb_g    do_ref_b   do_fb_b    di_ref_mid  VSS  nmos_lvt l=20n nfin=1 $ same
Nnref_fb_h    do_ref_b   do_fb_b    di_ref_mid  VSS  nmos_lvt l=20n nfin=1 $ same
Nnref_req_a   di_ref_mid REF        VSS         VSS  nmos_lvt l=20n nfin=1 $ 1 fin, one of five in parallel: request, the largest share. More fins average more draws but slow the edge about as much
Nnref_req_b   di_ref_mid REF        VSS         VSS  nmos_lvt l=20n nfin=1 $ same
Nnref_req_c   di_ref_mid REF        VSS         VSS  nmos_lvt l=20n nfin=1 $ same
Nnref_req_d   di_ref_mid REF        VSS         VSS  nmos_lvt l=20n nfin=1 $ same
Nnref_req_e   di_ref_mid REF        VSS         VSS  nmos_lvt l=20n nfin=1 $ same

Npfb_req      do_fb_b    FB         VDD         VDD  pmos_lvt l=20n nfin=1 $ same as npref_req
Npfb_ref_a    do_fb_b    do_ref_b   VDD         VDD  pmos_lvt l=20n nfin=1 $ same as npref_fb
Npfb_ref_b    do_fb_b    do_ref_b   VDD         VDD  pmos_lvt l=20n nfin=1 $ same
Nnfb_ref_a    do_fb_b    do_ref_b   di_fb_mid   VSS  nmos_lvt l=20n nfin=1 $ same as nnref_fb
Nnfb_ref_b    do_fb_b    do_ref_b   di_fb_mid   VSS  nmos_lvt l=20n nfin=1 $ same
Nnfb_ref_c    do_fb_b    do_ref_b   di_fb_mid   VSS  nmos_lvt l=20n nfin=1 $ same
Nnfb_ref_d    do_fb_b    do_ref_b   di_fb_mid   VSS  nmos_lvt l=20n nfin=1 $ same
Nnfb_ref_e    do_fb_b    do_ref_b   di_fb_mid   VSS  nmos_lvt l=20n nfin=1 $ same
Nnfb_ref_f    do_fb_b    do_ref_b   di_fb_mid   VSS  nmos_lvt l=20n nfin=1 $ same
Nnfb_ref_g    do_fb_b    do_ref_b   di_fb_mid   VSS  nmos_lvt l=20n nfin=1 $ same
Nnfb_ref_h    do_fb_b    do_ref_b   di_fb_mid   VSS  nmos_lvt l=20n nfin=1 $ same
Nnfb_req_a    di_fb_mid  FB         VSS         VSS  nmos_lvt l=20n nfin=1 $ same as nnref_req
Nnfb_req_b    di_fb_mid  FB         VSS         VSS  nmos_lvt l=20n nfin=1 $ same
Nnfb_req_c    di_fb_mid  FB         VSS         VSS  nmos_lvt l=20n nfin=1 $ same
Nnfb_req_d    di_fb_mid  FB         VSS         VSS  nmos_lvt l=20n nfin=1 $ same
Nnfb_req_e    di_fb_mid  FB         VSS         VSS  nmos_lvt l=20n nfin=1 $ same

* grants
* do_ref_b and do_fb_b each still drive one 1-fin gate pair here, as they drove the latch before,
* so the element's loads and its decision offset are unchanged.
Npgrant_fb   fb_grant   do_fb_b    VDD         VDD  pmos_lvt l=20n nfin=1  $ 1 fin: same load on do_fb_b as the latch gate it replaces
Nngrant_fb   fb_grant   do_fb_b    VSS         VSS  nmos_lvt l=20n nfin=1  $ 1 fin: same
Npgrant_ref  ref_grant  do_ref_b   VDD         VDD  pmos_lvt l=20n nfin=1  $ 1 fin: mirror of the FB grant
Nngrant_ref  ref_grant  do_ref_b   VSS         VSS  nmos_lvt l=20n nfin=1  $ 1 fin: same

* set and reset gates, each open only while the losing input is still high
* When the winner falls first, the element grants the input that is still high. In lock FB (0.6 to
* 1.3 ns wide) falls long before REF (2 ns wide), so a latch that followed the grants would hold
* EARLY low whenever REF falls, whatever the decision. A decision is taken only while both inputs
* are high, which lock always gives.
Npset_grant    set_b      fb_grant   VDD         VDD  pmos_lvt l=20n nfin=1  $ 1 fin: the decision is already made, speed is not needed
Npset_ref      set_b      REF        VDD         VDD  pmos_lvt l=20n nfin=1  $ 1 fin: same
Nnset_grant    set_b      fb_grant   di_set_gate VSS  nmos_lvt l=20n nfin=1  $ 1 fin: same
Nnset_ref      di_set_gate REF       VSS         VSS  nmos_lvt l=20n nfin=1  $ 1 fin: same, one gate load on REF
Npreset_grant  reset_b    ref_grant  VDD         VDD  pmos_lvt l=20n nfin=1  $ 1 fin: mirror of the set gate
Npreset_fbin   reset_b    FB         VDD         VDD  pmos_lvt l=20n nfin=1  $ 1 fin: same
Nnreset_grant  reset_b    ref_grant  di_reset_gate VSS nmos_lvt l=20n nfin=1 $ 1 fin: same
Nnreset_fbin   di_reset_gate FB      VSS         VSS  nmos_lvt l=20n nfin=1  $ 1 fin: same, one gate load on FB, as on REF

* hold latch, set when FB wins
Npset_in    EARLY      set_b      VDD         VDD  pmos_lvt l=20n nfin=1  $ 1 fin: decision is already made, speed is not needed
Npset_fb    EARLY      do_late    VDD         VDD  pmos_lvt l=20n nfin=1  $ 1 fin: same
Nnset_fb    EARLY      do_late    di_set_mid  VSS  nmos_lvt l=20n nfin=1  $ 1 fin: same
Nnset_in    di_set_mid set_b      VSS         VSS  nmos_lvt l=20n nfin=1  $ 1 fin: same
Npreset_in  do_late    reset_b    VDD         VDD  pmos_lvt l=20n nfin=1  $ 1 fin: mirror of the set gate
Npreset_fb  do_late    EARLY      VDD         VDD  pmos_lvt l=20n nfin=1  $ 1 fin: same
Nnreset_fb  do_late    EARLY      di_reset_mid VSS nmos_lvt l=20n nfin=1  $ 1 fin: same
Nnreset_in  di_reset_mid reset_b  VSS         VSS  nmos_lvt l=20n nfin=1  $ 1 fin: same

* wire loads
Cw_do_ref_b      do_ref_b      VSS {cwire*cscale}
Cw_do_fb_b       do_fb_b       VSS {cwire*cscale}
Cw_di_ref_mid    di_ref_mid    VSS {cwire*cscale}
Cw_di_fb_mid     di_fb_mid     VSS {cwire*cscale}
Cw_EARLY         EARLY         VSS {cwire*cscale}
Cw_do_late       do_late       VSS {cwire*cscale}
Cw_di_set_mid    di_set_mid    VSS {cwire*cscale}
Cw_di_reset_mid  di_reset_mid  VSS {cwire*cscale}
Cw_fb_grant      fb_grant      VSS {cwire*cscale}
Cw_ref_grant     ref_grant     VSS {cwire*cscale}
Cw_set_b         set_b         VSS {cwire*cscale}
Cw_reset_b       reset_b       VSS {cwire*cscale}
Cw_di_set_gate   di_set_gate   VSS {cwire*cscale}
Cw_di_reset_gate di_reset_gate VSS {cwire*cscale}

.ends bbpd
