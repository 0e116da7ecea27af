* control voltage preset
* vdd/2, 0.3 x VDD or 0.7 x VDD onto VCTRL while HOLD, HOLD_LOW or HOLD_HIGH is high, one at a time; 1.1, 0.9 and 0.9 mA at tt, only while held

.subckt vset HOLD HOLD_HIGH HOLD_LOW VCTRL VDD VSS

* input inverters
Nnhold_inv  di_hold_b  HOLD       VSS   VSS  nmos_rvt  l=20n nfin=1   $ 1 fin: static control input
Nphold_inv  di_hold_b  HOLD       VDD   VDD  pmos_rvt  l=20n nfin=1   $ 1 fin: same
Nnhold_buf  di_hold    di_hold_b  VSS   VSS  nmos_rvt  l=20n nfin=4   $ 4 fins: drives the switches and the pass gate
Nphold_buf  di_hold    di_hold_b  VDD   VDD  pmos_rvt  l=20n nfin=4   $ 4 fins: same
Nnlow_inv   di_low_b   HOLD_LOW   VSS   VSS  nmos_rvt  l=20n nfin=1   $ 1 fin: static control input
Nplow_inv   di_low_b   HOLD_LOW   VDD   VDD  pmos_rvt  l=20n nfin=1   $ 1 fin: same
Nnlow_buf   di_low     di_low_b   VSS   VSS  nmos_rvt  l=20n nfin=4   $ 4 fins: as nnhold_buf, for the low switch and pass
Nplow_buf   di_low     di_low_b   VDD   VDD  pmos_rvt  l=20n nfin=4   $ 4 fins: same
Nnhigh_inv  di_high_b  HOLD_HIGH  VSS   VSS  nmos_rvt  l=20n nfin=1   $ 1 fin: static control input, drives the high switch and pass as di_hold_b does
Nphigh_inv  di_high_b  HOLD_HIGH  VDD   VDD  pmos_rvt  l=20n nfin=1   $ 1 fin: same

* divider for the NMOS half, at VDD with HOLD low
Rtop_n      VDD        vhalf_n    {600*rscale}                        $ half of 1.2 kohm, which leaves 300 ohm behind the pass gate's half
Rbottom_n   vhalf_n    vbottom    {480*rscale}                        $ half of 1.2 kohm less the switch
Nndiv_sw    vbottom    di_hold    VSS   VSS  nmos_slvt l=20n nfin=32  $ 32 fins: about 120 ohm, taken out of the bottom resistor

* divider for the PMOS half, at VSS with HOLD low
Npdiv_sw    vtop       di_hold_b  VDD   VDD  pmos_slvt l=20n nfin=48  $ 48 fins: about 120 ohm, taken out of the top resistor
Rtop_p      vtop       vhalf_p    {480*rscale}                        $ half of 1.2 kohm less the switch
Rbottom_p   vhalf_p    VSS        {600*rscale}                        $ half of 1.2 kohm, which leaves 300 ohm behind the pass gate's half

* divider for the low level, at VDD with HOLD_LOW low
Rtop_low     VDD        vlow       {560*rscale}                         $ 0.7 of 800 ohm, which leaves 170 ohm behind the low pass
Rbottom_low  vlow       vlow_sw    {192*rscale}                         $ 0.3 of 800 ohm less the switch
Nnlow_sw     vlow_sw    di_low     VSS   VSS  nmos_lvt  l=20n nfin=112  $ 112 fins: about 50 ohm, taken out of the bottom resistor, a fifth of its leg as in the halves' dividers

* divider for the high level, at VSS with HOLD_HIGH low
Nphigh_sw    vhigh_sw   di_high_b  VDD   VDD  pmos_lvt  l=20n nfin=160  $ 160 fins: about 45 ohm, taken out of the top resistor, same share
Rtop_high    vhigh_sw   vhigh      {195*rscale}                         $ 0.3 of 800 ohm less the switch
Rbottom_high vhigh      VSS        {560*rscale}                         $ 0.7 of 800 ohm, which leaves 170 ohm behind the high pass

* pass gate
* With HOLD low each half sees its own divider node at the far rail, so its gate-source
* voltage is 0.2 V or more past off at any VCTRL in the control window. That cuts the
* leakage about a hundredfold against a shared divider node.
Nnpass      VCTRL      di_hold    vhalf_n VSS  nmos_lvt  l=20n nfin=48  $ 48 fins: about 380 ohm at 0.35 V of gate drive
Nppass      VCTRL      di_hold_b  vhalf_p VDD  pmos_lvt  l=20n nfin=48  $ 48 fins: same

* edge passes
* Each is held off by its divider node at the far rail, as the halves of the pass gate are.
* The switches of their dividers are lvt, which at 125 C leak a fifth of what slvt would.
Nnlow_pass   VCTRL      di_low     vlow    VSS  nmos_lvt  l=20n nfin=52   $ 52 fins: about 140 ohm at 0.49 V of gate drive, 310 ohm at VCTRL as at the mid level
Nphigh_pass  VCTRL      di_high_b  vhigh   VDD  pmos_lvt  l=20n nfin=72   $ 72 fins: about 150 ohm, same

* wire loads
Cw_di_hold_b  di_hold_b  VSS {cwire*cscale}
Cw_di_hold    di_hold    VSS {cwire*cscale}
Cw_di_low_b   di_low_b   VSS {cwire*cscale}
Cw_di_low     di_low     VSS {cwire*cscale}
Cw_di_high_b  di_high_b  VSS {cwire*cscale}
Cw_vhalf_n    vhalf_n    VSS {cwire*cscale}
Cw_vbottom    vbottom    VSS {cwire*cscale}
Cw_vtop       vtop       VSS {cwire*cscale}
Cw_vhalf_p    vhalf_p    VSS {cwire*cscale}
Cw_vlow       vlow       VSS {cwire*cscale}
Cw_vlow_sw    vlow_sw    VSS {cwire*cscale}
Cw_vhigh_sw   vhigh_sw   VSS {cwire*cscale}
Cw_vhigh      vhigh      VSS {cwire*cscale}

.ends vset
