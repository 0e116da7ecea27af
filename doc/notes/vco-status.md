# Oscillator status

The oscillator (analog/vco_stage.sp, analog/vco_tap.sp and analog/vco.sp, with analog/d2s.sp on OUTP and OUTN) runs at tt with its final port order, `VCTRL EN BAND3 BAND2 BAND1 BAND0 OUTP OUTN DIVCK PHCK PHCKB VDD VSS`. From the tt schematic runs of benches/vco/bench.py, 3.08 GHz lies in band 11 at a VCTRL of about 0.35 V, and both 3.83 GHz and 4.0 GHz lie in band 13, at about 0.31 V and 0.34 V (4.002 GHz measured at 0.34 V). At tt the bands run from 1.04 GHz (band 0, 0.2 V) to 6.93 GHz (band 15, 0.5 V), and the oscillator with its taps draws 6.9 mW at 4.0 GHz. Take the band curves from `measure(setup, band, vctrl)` in benches/vco/bench.py rather than from this note, because the sizes may still move.
