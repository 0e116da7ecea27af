# Three-phase generator pulse width

## What was seen

phase3 made P0 as wide as DIVOUT, one oscillator period. In the whole-loop transistor run at ss (N = 15 + 2592/8192, 3.83 GHz) the converter passed two feedback edges and then none. At ss a stage 1 interpolator unit needs its inputs high for about 290 ps at RANGE 0, which is more than one period above about 3.6 GHz.

## Fix

P0, P05 and P1 are now high for two periods, with their rising edges where they were. xflop0 still retimes DIVOUT on CK, and its output (divout_q) is one period wide. A fourth retime_ff (xflop_p0) samples DIVOUT OR divout_q on CK. DIVOUT is high at the retiming edge and divout_q at the next one, so xflop_p0 captures two CK edges in a row and P0 comes straight from a flop output like P05 and P1. The OR gate sits in front of a D input, so it adds no delay to P0's rising edge. It does take about one gate delay from the setup slack of xflop_p0, which the divider bench measures on xflop0 alone.

| Node | Loads inside phase3 | Load outside |
|---|---|---|
| divout_q | OR gate input | |
| P0 | D input of xflop05 | converter input |
| P05 | D input of xflop1 | converter input |
| P1 | first FBCLK inverter | converter input |
| CK | xflop0, xflop_p0, xflop1 | |
| CKB | xflop05 and two dummy flops with D tied low | |

Because CK now clocks three flops, CKB carries two dummies, so both clock buffers keep the same load.

The converter bench checks that P0 is high for two periods (within 0.1 period) in every run, driven from DIVOUT through phase3 (schematic, `python3 benches/dtc/bench.py --corner ss`).

In the converter bench at ss and 4 GHz, P0, P05 and P1 were high for 2.047 periods on every pulse and FBCLK for 2.043. P05 came 125.30 ps after P0 and P1 124.81 ps after P05, so the two half-period steps differ by 0.5 ps, a quarter of the converter's step at 4 GHz (schematic, `python3 benches/dtc/bench.py --corner ss --bands 10,12,14`).

## Power-up

Each retime_ff powers up with Q high until its first rising clock edge, because q_b floats low while CK is low. P0 and P1 therefore show one pulse during the supply ramp. The fix belongs in retime_ff (a defined q_b while CK is low) and has not been made.
