# Doubled wire load: retime_ff output race at ss

## What was seen

With every local wire load doubled (`--wire 0.30f`), the divider bench stops at ss in the retime_ff setup and hold sweep with "D rise: the sweep does not bracket setup and hold". It never reaches its count runs, so divider_count and retime_slack have no figure at ss at that load. The sweep takes a late D edge as held only while Q moves by less than 10% of the supply. With Q low, Q now rises by 99 to 103 mV (15.5% of 0.665 V) at every rising CK edge, whatever the timing of D. At the normal load the same bump is 58 to 60 mV (9.0%), just inside the limit, so the bench passes there with little room. At tt it is 53 to 55 mV with the doubled load (7.9%), and at ff 26 to 29 mV at either load.

## Cause

The flop is a TSPC flop. While CK is low, in_y is precharged high and q_b only floats at its level. With D low, in_x is high, so at the rising CK edge in_y must discharge through Nneval and Nnclk before the output stage sees it. Nnoutclk turns on with CK as well, and while in_y is still high, the stack Nnoutclk and Nnout pulls q_b down. It is a race between the second stage and the third. At ss with the doubled load on in_y and in_ny, q_b falls from 0.69 V to 0.30 V within 15 ps of the CK edge and is only restored by Npout once in_y has fallen. The output inverter turns this into the bump on Q. The node waveforms are in `/work/runs/wires/scratch/mend/nodes/flop.txt` (ss, cwire 0.30f, schematic).

## Fix

Nneval and Nnclk are widened from 2 to 4 fins in analog/retime_ff.sp, so in_y falls before the output stack can take much charge from q_b. The cell is shared with phase3 and the divider, so the divider, converter and loop benches run again with it in CI. The study of doc/wires.md was made before this change and has not been rerun whole. At the normal load the changed flop gave these figures in hand runs (schematic): `python3 benches/divider/bench.py --corner ss` 0 count errors and 17.7 ps of retime slack (13.8 ps before), `--corner ff` 0 count errors and 9.1 ps (7.0 ps before), and `python3 benches/dtc/bench.py --corner ss --bands 11,13,15` a gain error of 0.37%, 0 step errors and an INL of 0.37 LSB (0.43%, 0 and 0.34 LSB before).

Each variant below was run as the divider bench's sweep (benches/divider/flop.sp) with retime_ff edited in a copy of the run's cell netlist, at ss with cwire 0.30f unless stated. The run folders are under `/work/runs/wires/scratch/mend/`. Every figure is from the schematic.

| retime_ff | Q bump, late D rise | Setup rise / fall | Hold rise / fall | Clock to Q rise / fall |
|---|---|---|---|---|
| As drawn, cwire 0.15f (divider_1x/ss) | 58 to 60 mV | −2.6 / 19.0 ps | 8.7 / −13.0 ps | 18.0 / 29.0 ps |
| As drawn (base) | 99 to 103 mV | sweep fails | sweep fails | sweep fails |
| Nneval and Nnclk at 4 fins (eval4) | 11 mV | 0.0 / 30.0 ps | 6.1 / −20.0 ps | 24.4 / 32.7 ps |
| 1-fin PMOS keeper from VDD to q_b, gate Q (keeper) | 10 mV | −0.6 / 29.5 ps | 6.7 / −19.4 ps | 34.8 / 39.3 ps |
| Nnoutclk and Nnout at 1 fin (out1) | 7 mV | −3.0 / 29.2 ps | 9.0 / −19.1 ps | 33.8 / 36.4 ps |
| eval4, cwire 0.15f (eval4_ss1x) | 14 mV | 0.0 / 19.6 ps | 4.1 / −13.6 ps | 19.1 / 24.8 ps |

The wider evaluate pair keeps the fastest clock to Q of the three, at the cost of two more fins of load on CK and on in_x. The keeper and the narrower output stack both slow the rising Q by about 10 ps, because q_b must then be pulled down against the keeper or through one fin. At ff with the doubled load the wider pair also holds (bump 16 to 18 mV, eval4_ff2x).

The whole divider bench at ss with cwire 0.30f and the wider evaluate pair passes. It counts every modulus at 2.0 GHz and at the top band's 5.174 GHz with no error, and the worst retiming slack is 21.8 ps (hold of the flop on DIVOUT), against 13.8 ps for the cell as drawn at the normal load. The run is `python3 /work/runs/wires/scratch/ss2x_mended.py` (812 s of CPU), which runs the bench's own steps with the edited cell, and its log is `/work/runs/wires/scratch/ss2x_mended.log`.

## Other rows

Every other row of the converter and the divider passes at twice the load, and none moves by more than half its margin (Converter and divider at twice the wire load, Rows). The converter's latency at 2.0 GHz grows by 69, 120 and 36 ps at tt, ss and ff, and its least input width at 4.0 GHz by 10, 20 and 5 ps, so two periods of P0 are 1.35 times the least width at ss instead of 1.43.
