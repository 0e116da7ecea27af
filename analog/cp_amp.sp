* replica amplifier of the charge pump
* resistor tail, 8 to 32 uA over a 0.2 to vdd - 0.2 V common mode; output rises with INP

.subckt cp_amp INP INN OUT VDD VSS

* tail and input pair
* The tail is a resistor because a current source has no headroom left with the inputs
* at vdd - 0.2 V. Its current falls to about a third there, which the loop tolerates.
Rtail      VDD     vtail   {10k*rscale}
Npin_p     vload   INP     vtail  VDD  pmos_slvt l=100n nfin=8  $ 8 fins, 100 nm: low threshold for inputs up to vdd - 0.2 V, long for gain
Npin_n     OUT     INN     vtail  VDD  pmos_slvt l=100n nfin=8  $ 8 fins, 100 nm: matches npin_p

* mirror load
Nnload     vload   vload   VSS    VSS  nmos_slvt l=100n nfin=8  $ 8 fins, 100 nm: long for gain, low threshold keeps the input pair saturated at 0.2 V
Nnmirror   OUT     vload   VSS    VSS  nmos_slvt l=100n nfin=8  $ 8 fins, 100 nm: matches nnload

* wire loads
Cw_vtail   vtail   VSS {cwire*cscale}
Cw_vload   vload   VSS {cwire*cscale}
Cw_OUT     OUT     VSS {cwire*cscale}

.ends cp_amp
