# Divider bench: a repeated last time point

## What was seen

After the retime flop's evaluate pair was widened, `python3 benches/divider/bench.py --corner ff` stopped with "time: does not increase" after its count run at 2.0 GHz, which had run to its stop time with Gear at 2.5 ps. The last two rows of count_2g.txt carried the same time, 265.575 ns.

## Cause

When the steps run at the largest step up to the stop time, ngspice can end with a step of a few attoseconds onto the stop time, and wrdata prints both times alike. The converter bench already dropped such a row. The divider bench's table reader did not, so the edge search refused the record. The run itself was sound.

## Fix

kerfrac.divider_figures.read_table drops the last row when its printed time equals the one before it, and only that row. A repeated time anywhere else still fails in the edge search (tests/test_divider_figures.py). The same bench then ran at ff with 0 count errors and 9.1 ps of retime slack (schematic, hand run), and at every corner in the clean-clone CI run of 23f3ff4.
