* current-steering charge pump
* about 2.2 uA x (ICP + 1) each way at tt near ICP 3 to 6 (1.85 at ss, 2.8 at ff), less above them as nndiode's gate rises;
* the replica loop trims the source to the sink with the dump node at VCTRL

.subckt cp UP UPB DN DNB EN ICP3 ICP2 ICP1 ICP0 ISNK VCTRL VDD VSS

* input inverters
Nnen_inv   di_en_b   EN      VSS  VSS  nmos_rvt l=20n nfin=1   $ 1 fin: static control input
Npen_inv   di_en_b   EN      VDD  VDD  pmos_rvt l=20n nfin=1   $ 1 fin: same
Nnicp3_inv di_icp3_b ICP3    VSS  VSS  nmos_rvt l=20n nfin=1   $ 1 fin: same
Npicp3_inv di_icp3_b ICP3    VDD  VDD  pmos_rvt l=20n nfin=1   $ 1 fin: same
Nnicp2_inv di_icp2_b ICP2    VSS  VSS  nmos_rvt l=20n nfin=1   $ 1 fin: same
Npicp2_inv di_icp2_b ICP2    VDD  VDD  pmos_rvt l=20n nfin=1   $ 1 fin: same
Nnicp1_inv di_icp1_b ICP1    VSS  VSS  nmos_rvt l=20n nfin=1   $ 1 fin: same
Npicp1_inv di_icp1_b ICP1    VDD  VDD  pmos_rvt l=20n nfin=1   $ 1 fin: same
Nnicp0_inv di_icp0_b ICP0    VSS  VSS  nmos_rvt l=20n nfin=1   $ 1 fin: same
Npicp0_inv di_icp0_b ICP0    VDD  VDD  pmos_rvt l=20n nfin=1   $ 1 fin: same

* reference diode for the 10 uA bias current
Npref      ISNK      ISNK    VDD       VDD  pmos_lvt l=100n nfin=8   $ 8 fins, 100 nm: 1.25 uA a fin, long so the copies keep their ratio

* programmed current, one unit is 2 fins and 2.5 uA
Npunit     iunit     ISNK    VDD       VDD  pmos_lvt l=100n nfin=2   $ 2 fins: the always-on unit
Npunit_sw  iprog     di_en_b iunit     VDD  pmos_lvt l=20n nfin=2   $ 2 fins: opens with EN low
Npbit0     ibit0     ISNK    VDD       VDD  pmos_lvt l=100n nfin=2   $ 2 fins: 1 unit
Npbit0_sw  iprog     di_icp0_b ibit0   VDD  pmos_lvt l=20n nfin=2   $ 2 fins: same as the unit switch
Npbit1     ibit1     ISNK    VDD       VDD  pmos_lvt l=100n nfin=4   $ 4 fins: 2 units
Npbit1_sw  iprog     di_icp1_b ibit1   VDD  pmos_lvt l=20n nfin=4   $ 4 fins: scaled with the branch
Npbit2     ibit2     ISNK    VDD       VDD  pmos_lvt l=100n nfin=8   $ 8 fins: 4 units
Npbit2_sw  iprog     di_icp2_b ibit2   VDD  pmos_lvt l=20n nfin=8   $ 8 fins: scaled with the branch
Npbit3     ibit3     ISNK    VDD       VDD  pmos_lvt l=100n nfin=16  $ 16 fins: 8 units
Npbit3_sw  iprog     di_icp3_b ibit3   VDD  pmos_lvt l=20n nfin=16  $ 16 fins: scaled with the branch

* sink bias
Nndiode    iprog     iprog   VSS       VSS  nmos_lvt l=100n nfin=8  $ 8 fins, 100 nm: long for output resistance of its copy
Nnoff      iprog     di_en_b VSS       VSS  nmos_rvt l=20n nfin=2   $ 2 fins: holds the sink off with EN low

* cascode bias, one unit each way
* Each diode is long and narrow, so its gate sits above its cascode's by roughly the
* saturation voltage that the device under the cascode needs.
Npcas_src  icas_n    ISNK    VDD       VDD  pmos_lvt l=100n nfin=2  $ 2 fins, 100 nm: one unit from the reference
Nncas_bias icas_n    icas_n  VSS       VSS  nmos_lvt l=200n nfin=1  $ 1 fin, 200 nm: sets vcn about 0.1 V above the cascode's gate-source voltage
Nncas_mir  vcp       icas_n  VSS       VSS  nmos_lvt l=200n nfin=1  $ 1 fin, 200 nm: copy of nncas_bias for the PMOS side
Npcas_bias vcp       vcp     VDD       VDD  pmos_lvt l=200n nfin=1  $ 1 fin, 200 nm: sets vcp the same way

* down branch
Nnsink     isink_cas iprog   VSS       VSS  nmos_lvt l=100n nfin=8  $ 8 fins, 100 nm: 1:1 copy of nndiode
Nncas      isink     icas_n  isink_cas VSS  nmos_lvt l=20n nfin=8   $ 8 fins: cascode, cuts the sink's output conductance and with it the replica offset's share of the mismatch
Nndn_out   isink     DN      VCTRL     VSS  nmos_lvt l=20n nfin=8   $ 8 fins: 10 mV drop at 17.5 uA
Nndn_dump  isink     DNB     vdump     VSS  nmos_lvt l=20n nfin=8   $ 8 fins: matches nndn_out

* up branch, its gate set by the replica loop
Npsource   isource_cas vbp   VDD       VDD  pmos_rvt l=100n nfin=8  $ 8 fins, 100 nm: puts vbp near 0.25 V, where the amplifier output is balanced
Npcas      isource   vcp     isource_cas VDD  pmos_lvt l=20n nfin=8 $ 8 fins: cascode, same reason as nncas
Npup_out   isource   UPB     VCTRL     VDD  pmos_lvt l=20n nfin=8   $ 8 fins: matches nndn_out
Npup_dump  isource   UP      vdump     VDD  pmos_lvt l=20n nfin=8   $ 8 fins: matches npup_out

* replica loop
* Both currents flow into the dump node while neither pulse is on. The amplifier moves
* vbp until that node sits at VCTRL, so the source equals the sink at the present VCTRL.
* Rdump puts a zero below crossover in the loop of two integrators (vbp and the dump
* capacitor). From power-up the loop needs up to 200 ns to settle.
xamp       vdump     VCTRL   vbp       VDD VSS  cp_amp
Rdump      vdump     vdump_rc {2k*rscale}
Cdump      vdump_rc  VSS     {2p*cscale}
Cbp        vbp       VDD     {30f*cscale}

* wire loads
Cw_di_en_b    di_en_b    VSS {cwire*cscale}
Cw_di_icp3_b  di_icp3_b  VSS {cwire*cscale}
Cw_di_icp2_b  di_icp2_b  VSS {cwire*cscale}
Cw_di_icp1_b  di_icp1_b  VSS {cwire*cscale}
Cw_di_icp0_b  di_icp0_b  VSS {cwire*cscale}
Cw_iunit      iunit      VSS {cwire*cscale}
Cw_ibit0      ibit0      VSS {cwire*cscale}
Cw_ibit1      ibit1      VSS {cwire*cscale}
Cw_ibit2      ibit2      VSS {cwire*cscale}
Cw_ibit3      ibit3      VSS {cwire*cscale}
Cw_iprog      iprog      VSS {cwire*cscale}
Cw_isink      isink      VSS {cwire*cscale}
Cw_isink_cas  isink_cas  VSS {cwire*cscale}
Cw_isource_cas isource_cas VSS {cwire*cscale}
Cw_icas_n     icas_n     VSS {cwire*cscale}
Cw_vcp        vcp        VSS {cwire*cscale}
Cw_isource    isource    VSS {cwire*cscale}
Cw_vdump      vdump      VSS {cwire*cscale}
Cw_vdump_rc   vdump_rc   VSS {cwire*cscale}
Cw_VCTRL      VCTRL      VSS {cwire*cscale}

.ends cp
