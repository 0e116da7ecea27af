# Oscillator wire loads counted twice

## What was seen

Every ring node carried two wire loads, one in vco_stage, whose outputs drive it, and one more in vco. The tap outputs (OUTP, OUTN, DIVCK, PHCK, PHCKB and the dummy) also carried one in vco_tap and one in vco. A run with every wire load doubled would then have tripled these nets.

## Fix

Each net keeps one wire load, in the cell whose output drives it. The ring nodes keep theirs in vco_stage and the tap outputs theirs in vco_tap, and vco now holds only the loads of the nets that its own devices drive (di_stop, di_run, the band gates and their stack nodes). The band table at tt moved by less than 0.2% against the first oscillator bench (band 8 at 0.2 and 0.5 V: 1.816 and 2.781 GHz before, 1.817 and 2.781 GHz now, schematic), and the tap loads changed in the same revision.
