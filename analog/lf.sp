* loop filter
* zero near 0.88 MHz, pole near 18 MHz

.subckt lf VCTRL VSS

R1         VCTRL   vc1     {6k*rscale}
C1         vc1     VSS     {30p*cscale}
C2         VCTRL   VSS     {1.5p*cscale}

* wire loads
Cw_vc1     vc1     VSS {cwire*cscale}

.ends lf
