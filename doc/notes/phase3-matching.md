# Three-phase generator

phase3 retimes DIVOUT with identical retime_ff flops. P0 comes from a flop on the rising edge of CK (the oscillator's PHCK), P05 samples P0 on the rising edge of CKB (PHCKB, half a period later), and P1 samples P05 on the next rising edge of CK. FBCLK is P1 through its own two-inverter buffer. P0, P05 and P1 are high for two periods (see the note on phase3's pulse width).

## Matching

Any load or edge difference between P0, P05 and P1 becomes a fixed step in the converter's transfer that the gain trim cannot remove, so the three outputs are built to be identical.

| Node | Loads inside phase3 | Load outside |
|---|---|---|
| P0 | D input of the P05 flop | converter input |
| P05 | D input of the P1 flop | converter input |
| P1 | first FBCLK inverter (2 fins n, 2 fins p, the same gate load as a D input) | converter input |
| CK | three flops | |
| CKB | one flop and two dummy retime_ff with D tied low | |

The dummies keep the clock loads of CK and CKB equal, so the oscillator's two phase buffers keep the same delay.

retime_ff is a TSPC flop with a buffered true output (D CK Q VDD VSS). Its clock device sits next to the first-stage output, as in div23.

## Results

These figures were taken before P0 was widened to two periods. They come from the schematic in the divider bench, with a 2 fin inverter on each output as the converter's input and 1 fF on FBCLK. Spacing is the mean rising-edge spacing over the run.

| Corner | Input | P05 − P0 (ps) | P1 − P05 (ps) | T/2 (ps) | Setup slack (ps) | Hold slack (ps) |
|---|---|---|---|---|---|---|
| tt | 2.0 GHz | 249.99 | 250.15 | 250 | 466 | 10.4 |
| tt | 4.0 GHz | 124.98 | 125.15 | 125 | 216 | 10.4 |
| ss | 2.0 GHz | 250.02 | 250.17 | 250 | 449 | 13.6 |
| ss | 4.0 GHz | 125.02 | 125.18 | 125 | 200 | 13.6 |
| ff | 2.0 GHz | 249.96 | 250.17 | 250 | 476 | 9.2 |
| ff | 4.0 GHz | 124.96 | 125.17 | 125 | 226 | 9.2 |

The second spacing is longer than the first by 0.15 to 0.21 ps at every corner and both frequencies, about 0.1 of the converter's step at 4 GHz. P0 is high for 1.01 to 1.06 input periods.

Setup and hold of retime_ff are measured in the bench at each corner. D is moved across a clock edge in 2 ps steps, once rising and once falling, and the setup time is the least lead that still captures with a clock-to-Q at most 10% above its settled value. The hold time is the least lag that leaves Q unchanged. The retime slack is the margin of every DIVOUT edge to the next PHCK edge (setup) and to the PHCK edge that launched it (hold).
