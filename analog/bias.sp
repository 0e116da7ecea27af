* reference current, threshold over resistor
* 10 uA at tt, set by the gate-source voltage of Nnref across Rref, so it scales as 1/rscale

.subckt bias ISNK VDD VSS

* core loop
Npdiode    vp      vp      VDD    VDD  pmos_lvt  l=40n nfin=8  $ 8 fins, 40 nm: low source-gate voltage leaves headroom for nnfollow
Npmirror   vb      vp      VDD    VDD  pmos_lvt  l=40n nfin=8  $ 8 fins, 40 nm: matches npdiode
Nnref      vb      va      VSS    VSS  nmos_slvt l=40n nfin=4  $ 4 fins, 40 nm: its gate-source voltage, about 0.25 V, sets the current
Nnfollow   vp      vb      va     VSS  nmos_slvt l=20n nfin=8  $ 8 fins: low gate-source voltage leaves headroom for npmirror
Rref       va      VSS     {24k*rscale}

* start-up
* The diode pulls vb towards vdd minus a threshold while the loop is off. In operation
* it sees about 0.2 V and passes well under 1% of the reference current.
Npstart    vb      vb      VDD    VDD  pmos_rvt  l=20n nfin=1  $ 1 fin: start-up kick

* output mirror
Nnout      ISNK    va      VSS    VSS  nmos_slvt l=40n nfin=4  $ 4 fins, 40 nm: copy of nnref, 10 uA into the pump diode

* wire loads
Cw_vp      vp      VSS {cwire*cscale}
Cw_vb      vb      VSS {cwire*cscale}
Cw_va      va      VSS {cwire*cscale}
Cw_ISNK    ISNK    VSS {cwire*cscale}

.ends bias
