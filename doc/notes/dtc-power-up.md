# Converter off state

## What was seen

With VDD ramped from zero over 250 ps and every input low, FB rose to 0.39 V (ss) about 30 ps after the supply reached 0.6 V, before any input edge.

## Cause

All nodes start at ground. The stage 6 multiplexer output (early6_b) only rises once its pass devices conduct, late in the ramp, and until then the odd chain of FB inverters follows the supply.

## Fix

early6_b (1 fF) and the second FB inverter's output (2 fF) are tied to VDD, their idle level, by capacitors, so they follow the supply during the ramp and FB stays low. The peak on FB before the first input edge fell to 0.05 V at ss. The converter bench fails any run whose FB passes 20% of VDD before the first P0 edge (schematic).

Note that phase3 still powers up with one pulse on P0 and P1 (see the note on phase3's pulse width), which the converter passes on as an ordinary pulse.
