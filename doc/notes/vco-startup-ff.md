# Ring start from equal outputs at ff

## What was seen

At ff, band 15 with VCTRL at 0.2 V, the ring started with equal outputs in every stage (11, 00, 11, 00) holds that state for about 0.4 ns and then leaves it into an irregular oscillation with a period near 560 ps, against 183 ps for the band. At the end of the case (1 ns plus three periods of the band) the differential swing of stage 1 is −0.59 to 0.22 V, so the bench counts the case as failed (`python3 benches/vco/bench.py --corner ff`, schematic). The other two cases at ff (band 0 at 0.2 V, band 15 at 0.535 V) and all three cases at tt and ss run at their band's frequency.

## Still open

Whether the ring reaches its differential mode later has not been run.
