# d2s off state with the ring stopped

## What was seen

With the ring stopped, every ring node is high, so OUTP and OUTN were both high. The two sides of d2s are built to see complementary inputs, and with equal inputs each latch fought the inverters that drive it. The operating point gave CLKOUT at 6 mV at tt and 0.664 V at ss, with 0.56, 0.28 and 0.82 mA of crossbar current in d2s at tt, ss and ff.

## Fix

The tap buffer vco_tap has an enable input, and its first stage is a NAND of the ring node and the enable. The OUTP tap takes the ring's run line (di_run) as its enable, and the other five taps have theirs tied to VDD, so every tap has the same devices and puts the same load on the ring. While the ring is stopped, OUTP is low and OUTN is high. d2s then rests in one of its own stable states, with CLKOUT low and no device fighting another. No port of vco or d2s changed.

## Result

The off case of benches/vco/bench.py runs band 15 with VCTRL at vdd from the running state, lowers EN at 0.2 ns and averages the last 0.5 ns of a 2.5 ns run. It fails unless CLKOUT and OUTP are below 10% of vdd, OUTN and every ring node are above 90% of vdd, d2s draws less than 10 µA and the ring less than 200 µA.

| Corner | CLKOUT (mV) | d2s supply (µA) | Ring supply (µA) |
|---|---|---|---|
| tt | 0.0 | −0.013 | 76.4 |
| ss | 0.1 | 0.446 | 136.1 |
| ff | 0.0 | −0.002 | 38.3 |

The ring's current is leakage of its open tail switches and is still falling slowly at 2.5 ns. These figures are from the schematic (`python3 benches/vco/bench.py` at tt, ss and ff).
