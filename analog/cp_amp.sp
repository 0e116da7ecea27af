* replica amplifier of the charge pump
* resistor tail, 8 to 32 uA over a 0.2 to vdd - 0.2 V common mode; output rises with INP

.subckt cp_amp INP INN OUT VDD VSS

* tail and input pair
* The tail is a resistor because a current source has no headroom left with the inputs
* at vdd - 0.2 V. Its current falls to about a third there, which the loop tolerates.
Rtail      VDD     vtail   {10k*rscale}
* Each side is four devices in parallel, because threshold mismatch is drawn per device
* and four draws average to half the offset of one.
Npin_p1    vload   INP     vtail  VDD  pmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: low threshold for inputs up to vdd - 0.2 V, long for gain
Npin_p2    vload   INP     vtail  VDD  pmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same
Npin_p3    vload   INP     vtail  VDD  pmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same
Npin_p4    vload   INP     vtail  VDD  pmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same
Npin_n1    OUT     INN     vtail  VDD  pmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: matches npin_p1
Npin_n2    OUT     INN     vtail  VDD  pmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same
Npin_n3    OUT     INN     vtail  VDD  pmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same
Npin_n4    OUT     INN     vtail  VDD  pmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same

* mirror load
Nnload1    vload   vload   VSS    VSS  nmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: long for gain, low threshold keeps the input pair saturated at 0.2 V
Nnload2    vload   vload   VSS    VSS  nmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same
Nnload3    vload   vload   VSS    VSS  nmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same
Nnload4    vload   vload   VSS    VSS  nmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same
Nnmirror1  OUT     vload   VSS    VSS  nmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: matches nnload1
Nnmirror2  OUT     vload   VSS    VSS  nmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same
Nnmirror3  OUT     vload   VSS    VSS  nmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same
Nnmirror4  OUT     vload   VSS    VSS  nmos_slvt l=100n nfin=2  $ 2 fins, 100 nm: same

* wire loads
Cw_vtail   vtail   VSS {cwire*cscale}
Cw_vload   vload   VSS {cwire*cscale}
Cw_OUT     OUT     VSS {cwire*cscale}

.ends cp_amp
