# Oscillator and output buffer

The oscillator is a ring of four pseudo-differential stages. Each stage has two inverters, a cross-coupled latch of half their strength, a tail that starves the pull-down, and a four-bit switched capacitor bank on each output. The tail has a control leg gated by VCTRL and a fixed leg gated by the enable line, so the frequency rises with VCTRL and keeps a floor at VCTRL = 0.2 V. Only the pull-down is starved, so every ring node has a duty cycle near 60%, while the two outputs of a stage stay exact half-period copies of each other. The ring's devices use l=40n for flicker. Their width is set for about 7 mW at 4 GHz, because power is what buys a ring its phase noise.

Band 15 has every capacitor open and band 0 has every capacitor closed. The capacitors are ideal and scale with cscale, and their switches sit between the ring node and the capacitor, so an open capacitor keeps its plate between the rails. The bank uses binary weights, and the top step is about 19% of frequency, which still leaves 20% overlap at tt because each band spans about 46 to 53% over the tt window.

## Cells

| Cell | Kind | Ports | Transistors |
|---|---|---|---|
| vco_stage | leaf | inp inn outp outn vctrl di_run di_cap3 di_cap2 di_cap1 di_cap0 VDD VSS | 19 |
| vco_tap | leaf | in out VDD VSS | 4 |
| vco | parent of vco_stage and vco_tap | VCTRL EN BAND3 BAND2 BAND1 BAND0 OUTP OUTN DIVCK PHCK PHCKB VDD VSS | 28 own, 128 in all |
| d2s | leaf | INP INN OUT VDD VSS | 20 |

A deck must include the leaves and then analog/vco.sp.

## Control and taps

| Input or output | Behaviour |
|---|---|
| EN | High runs the ring. Low opens every tail and pulls every ring node high, with every band capacitor closed. |
| BAND3 to BAND0 | Each bit drives a NAND with the run line, whose output closes that bit's capacitors while the bit is low or the ring is stopped. |
| OUTP, OUTN | Taps on stage 1, for d2s. |
| DIVCK, PHCK | Equal taps on the same node of stage 3, so their rising edges coincide. |
| PHCKB | An equal tap on the complementary node of stage 3, which also carries a dummy tap, so both nodes have the same load. Its rising edge comes 0.5000 periods after PHCK's at every corner run. |

d2s has two inverter stages on each side, each with a latch as strong as the inverters that drive it, and a spine driver of 28 PMOS and 24 NMOS fins on one side with an equal dummy on the other. The latches make both sides switch at the crossing of OUTP and OUTN, so the output duty cycle does not inherit the 60% of the ring nodes.

## Results

All figures come from the schematic, with the loads of benches/vco/bench.py: DIVCK, PHCK and PHCKB each drive two inverters of 2 fins per device (4 gates of 2 fins), OUTP and OUTN drive d2s, and d2s drives 25 fF times cscale.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| f_low_ghz (band 0, 0.2 V) | 1.037 | 0.707 | 1.567 | 2.0 at most |
| f_high_ghz (band 15, vdd − 0.2 V) | 6.927 | 5.530 | 8.451 | 4.0 at least |
| overlap_pct | 20.2 | 10.8 | 27.1 | 3 at least |
| span_min_pct | 46.4 | 34.4 | 55.1 | 22 at least over the ss window |
| f_top_ghz (band 15, vdd) | 7.90 | 6.28 | 9.54 | divider must count it |

The overlap is the top of band k less the bottom of band k + 1, in percent of the top of band k, taken as the least over all adjacent pairs. The span is the top of a band over its bottom, less one, in percent.

At tt the loop's operating points fall at these settings:

| Frequency | Band | VCTRL |
|---|---|---|
| 3.08 GHz | 11 | about 0.35 V |
| 3.83 GHz | 13 | about 0.31 V |
| 4.0 GHz | 13 | 0.34 V (4.002 GHz measured) |

At 4.0 GHz and tt the oscillator with its taps draws 6.9 mW and d2s draws 0.12 mW with its spine load. The output duty cycle is 49.8% without mismatch and ranges over the mismatch run at 2.0 and 4.0 GHz from 47.4% to 51.9% at tt, 47.1% to 51.9% at ss and 47.5% to 51.7% at ff (limit 46 to 54%). At ss the 4.0 GHz point sits in band 15 with VCTRL at its 0.2 V floor, about 4.1 GHz. Started with equal outputs in every stage (11, 00, 11, 00), the ring oscillates in bands 0 and 15 with VCTRL at 0.35, 0.525 and 0.7 V (benches/vco/startup.py, tt). Stopped, it draws 53 µA of leakage at tt with VCTRL at vdd.

## Benches

Run the band bench from the repository root as `python3 benches/vco/bench.py --corner tt` (the run folder defaults to build/bench/tt, and `--dir` moves it). Each point starts from the stopped state, releases EN after 50 ps, and measures the frequency at DIVCK from the rising edges after the first two periods, with a 1 ps maximum step. `measure(setup, band, vctrl)` in the same file returns one point in Hz for the loop bench. The start-up and stop checks are in benches/vco/startup.py, and the duty cycle over threshold mismatch (20 seeds, 10 mV sigma on every transistor of the ring, its taps and d2s) is in benches/buffer/bench.py.
