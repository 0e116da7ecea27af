# Detector reset pulse spread over corners

## What was seen

The first detector set its reset delay with gates only: lvt gates and a load of NMOS and PMOS gate capacitance behind an 8 kΩ resistor. The reset pulse was 29.7 ps at tt, 39.8 ps at ss and 23.2 ps at ff, so ff missed the 25 ps floor and ss sat on the 40 ps ceiling.

## Cause

A gate delay in this kit changes by close to 2:1 from ff to ss (an inverter chain measured 1.86 for slvt and 2.1 for rvt), while the window allows only 1.6:1. The PMOS part of the load capacitance also tracked the gates.

## Fix

The delay is now an ideal resistor into the gate of an rvt NMOS used as a capacitor. Its charge above threshold grows at ff as fast as the resistor shrinks, so this part of the pulse moves by about 2% over corners. The gates in the reset loop were made slvt and their loads cut, so that the fixed part of the pulse is as small as possible. The pulse is now set by Rdelay in analog/pfd.sp. It was 14 kΩ with these figures, and is 12 kΩ since the detector's keepers were added (see the note on the detector hold), which gives 39.7 ps at ss.

| Corner | Reset pulse (ps) |
|---|---|
| tt | 31.7 |
| ss | 38.0 |
| ff | 27.3 |
