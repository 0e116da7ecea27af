* reference current, threshold over resistor
* 10 uA at tt, set by the gate-source voltage of Nnref across Rref, so it scales as 1/rscale

.subckt bias ISNK VDD VSS

* core loop
* Nnref sinks what Npmirror gives, and Nninv turns any excess at x into more gate drive on
* the PMOS copies, until Npres drives Nnref's own gate-source voltage across Rref. Npres and
* Npmirror drain into va and x, which sit at fixed voltages, so their source-drain voltages
* move together with VDD and their ratio holds over the supply.
Npdiode    vg      vg      VDD    VDD  pmos_lvt  l=40n nfin=8  $ 8 fins, 40 nm: same as the copies, which it sets from the current of nninv
Nninv      vg      x       VSS    VSS  nmos_rvt  l=40n nfin=8  $ 8 fins, rvt: its threshold above nncas_ref's puts nr near 0.15 V at every corner
Npres      va      vg      VDD    VDD  pmos_lvt  l=40n nfin=8  $ 8 fins, 40 nm: feeds Rref
Npmirror   x       vg      VDD    VDD  pmos_lvt  l=40n nfin=8  $ 8 fins, 40 nm: matches npres, so nnref carries the current of Rref to within 3%
Nncas_ref  x       x       nr     VSS  nmos_slvt l=20n nfin=8  $ 8 fins: diode that holds the drain of nnref a gate-source voltage below x
Nnref      nr      va      VSS    VSS  nmos_slvt l=40n nfin=3  $ 3 fins, 40 nm: its gate-source voltage, about 0.28 V, sets the current; 3 fins keep the current at ss within 4% of tt in units of 1/rscale
Rref       va      VSS     {27.3k*rscale}

* The loop has three gain stages and oscillates without Cx, which sets its dominant pole.
* With 20 fF the current still rings after a kick at ff, and 200 fF settles it without overshoot.
Cx         x       VSS     {200f*cscale}

* output mirror
Nnout      no      va      VSS    VSS  nmos_slvt l=40n nfin=3  $ 3 fins, 40 nm: copy of nnref, 10 uA into the pump diode
Nncas_out  ISNK    x       no     VSS  nmos_slvt l=20n nfin=8  $ 8 fins: copy of nncas_ref, so no sits at nr while ISNK moves with VDD

* start-up
* With no current va is low, Rsense holds s at VDD and Nnstart pulls vg down, which turns on
* the PMOS copies. Once va rises, Nnsense pulls s below 20 mV and Nnstart is off.
* Its leakage adds only to the current of Npdiode, which the loop takes back out of Nninv.
* Rsense is low for a sense resistor because with 2 Mohm the operating point of three
* seeded biases and pumps in one deck failed for 6 of 20 seeds at ff, and with 100 kohm for none.
Rsense     VDD     s       {100k*rscale}
Nnsense    s       va      VSS    VSS  nmos_slvt l=40n nfin=8  $ 8 fins: can sink over twice the reference current, far above the 5.5 to 9.2 uA of rsense
Nnstart    vg      s       VSS    VSS  nmos_rvt  l=40n nfin=1  $ 1 fin: start-up kick

* wire loads
Cw_vg      vg      VSS {cwire*cscale}
Cw_x       x       VSS {cwire*cscale}
Cw_va      va      VSS {cwire*cscale}
Cw_nr      nr      VSS {cwire*cscale}
Cw_no      no      VSS {cwire*cscale}
Cw_s       s       VSS {cwire*cscale}
Cw_ISNK    ISNK    VSS {cwire*cscale}

.ends bias
