# Detector hold over a whole reference period

## What was seen

At ss and 125 °C, with FB 3 ns after REF, the detector pumped up for about 1.7 ns instead of 3 ns. UP fell about 0.8 ns before FB arrived, and DN then pumped the wrong way. The detector's range shrank to about ±2.7 ns, which acquisition and a frequency change within a kept band both need.

## Cause

Each flop of the detector held two nodes dynamically. While REF is high and UP is asserted, the set node (di_up_pre) floats high and leaks away through the 4-fin slvt reset device, which is leaky at 125 °C. After REF falls, the output node (do_up_b) floats low with nothing holding it, because the existing keeper only holds it high.

## Fix

Each flop has two more keepers, 1 fin of rvt at 40 nm, weak enough that the reset overrides them within the reset pulse:

| Device | Holds | While |
|---|---|---|
| Nnup_keep, Nndn_keep | output node low | UP (DN) is asserted |
| Npup_hold, Npdn_hold | set node high | UP (DN) is asserted |

The keepers lengthened the reset pulse by about 4 ps, so Rdelay went from 14 kΩ to 12 kΩ.

## Result

The detector case of benches/pfdcp/bench.py runs one reference cycle with FB 3.5 ns after REF, and `python3 benches/pfdcp/bench.py --corner CORNER` gave these figures from the schematic.

| Corner | UP width (ns) | DN width (ns) | Net pump time (ns) |
|---|---|---|---|
| tt | 3.534 | 0.033 | 3.501 |
| ss | 3.541 | 0.039 | 3.502 |
| ff | 3.529 | 0.028 | 3.501 |

The net charge in that cycle is larger than the pump current times 3.5 ns (233% at tt, 153% at ss and 344% at ff), because during a long lone UP pulse the dump node steps by the pump current times Rdump and the replica loop raises the source current. Pulses in lock overlap and leave the dump node alone, so this matters only during acquisition, where it raises the up gain and not the down gain. It has not been fixed.
