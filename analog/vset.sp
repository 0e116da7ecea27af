* control voltage preset
* vdd/2 onto VCTRL through a transmission gate whose halves have their own dividers; 1.2 mA only while HOLD is high

.subckt vset HOLD VCTRL VDD VSS

* input inverters
Nnhold_inv  di_hold_b  HOLD       VSS   VSS  nmos_rvt  l=20n nfin=1   $ 1 fin: static control input
Nphold_inv  di_hold_b  HOLD       VDD   VDD  pmos_rvt  l=20n nfin=1   $ 1 fin: same
Nnhold_buf  di_hold    di_hold_b  VSS   VSS  nmos_rvt  l=20n nfin=4   $ 4 fins: drives the switches and the pass gate
Nphold_buf  di_hold    di_hold_b  VDD   VDD  pmos_rvt  l=20n nfin=4   $ 4 fins: same

* divider for the NMOS half, at VDD with HOLD low
Rtop_n      VDD        vhalf_n    {600*rscale}
Rbottom_n   vhalf_n    vbottom    {480*rscale}
Nndiv_sw    vbottom    di_hold    VSS   VSS  nmos_slvt l=20n nfin=32  $ 32 fins: about 120 ohm, taken out of the bottom resistor

* divider for the PMOS half, at VSS with HOLD low
Npdiv_sw    vtop       di_hold_b  VDD   VDD  pmos_slvt l=20n nfin=48  $ 48 fins: about 120 ohm, taken out of the top resistor
Rtop_p      vtop       vhalf_p    {480*rscale}
Rbottom_p   vhalf_p    VSS        {600*rscale}

* pass gate
* With HOLD low each half sees its own divider node at the far rail, so its gate-source
* voltage is 0.2 V or more past off at any VCTRL in the control window. That cuts the
* leakage about a hundredfold against a shared divider node.
Nnpass      VCTRL      di_hold    vhalf_n VSS  nmos_lvt  l=20n nfin=48  $ 48 fins: about 380 ohm at 0.35 V of gate drive
Nppass      VCTRL      di_hold_b  vhalf_p VDD  pmos_lvt  l=20n nfin=48  $ 48 fins: same

* wire loads
Cw_di_hold_b  di_hold_b  VSS {cwire*cscale}
Cw_di_hold    di_hold    VSS {cwire*cscale}
Cw_vhalf_n    vhalf_n    VSS {cwire*cscale}
Cw_vbottom    vbottom    VSS {cwire*cscale}
Cw_vtop       vtop       VSS {cwire*cscale}
Cw_vhalf_p    vhalf_p    VSS {cwire*cscale}

.ends vset
