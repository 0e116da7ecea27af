# Oscillator and output buffer

The oscillator is a ring of four pseudo-differential stages. Each stage has two inverters, a cross-coupled latch of 3/4 of their strength, a tail that starves the pull-down, and a four-bit switched capacitor bank on each output. The tail has a control leg gated by VCTRL and a fixed leg gated by the enable line, so the frequency rises with VCTRL and keeps a floor at VCTRL = 0.2 V. Only the pull-down is starved, so every ring node has a duty cycle near 60%, while the two outputs of a stage stay exact half-period copies of each other. The ring's devices use l=40n for flicker. Their width is set for about 7 mW at 4 GHz, because power is what buys a ring its phase noise.

Band 15 has every capacitor open and band 0 has every capacitor closed. The capacitors are ideal and scale with cscale, and their switches sit between the ring node and the capacitor, so an open capacitor keeps its plate between the rails. The bank uses binary weights, and the top step is about 19% of frequency, which still leaves 20% overlap at tt because each band spans about 46 to 53% over the tt window.

## Cells

| Cell | Kind | Ports | Transistors |
|---|---|---|---|---|
| vco_stage | leaf | inp inn outp outn vctrl di_run di_cap3 di_cap2 di_cap1 di_cap0 VDD VSS | 19 |
| vco_tap | leaf | in en out VDD VSS | 6 |
| vco | parent of vco_stage and vco_tap | VCTRL EN BAND3 BAND2 BAND1 BAND0 OUTP OUTN DIVCK PHCK PHCKB VDD VSS | 28 own, 140 in all |
| d2s | leaf | INP INN OUT VDD VSS | 20 |

A deck must include the leaves and then analog/vco.sp.

## Control and taps

| Input or output | Behaviour |
|---|---|
| EN | High runs the ring. Low opens every tail and pulls every ring node high, with every band capacitor closed, and holds OUTP low, so d2s rests with CLKOUT low. |
| BAND3 to BAND0 | Each bit drives a NAND with the run line, whose output closes that bit's capacitors while the bit is low or the ring is stopped. |
| OUTP, OUTN | Taps on stage 1, for d2s. The OUTP tap is gated by the run line, the OUTN tap has its enable tied high, so both present the same devices to the ring. |
| DIVCK, PHCK | Equal taps on the same node of stage 3, so their rising edges coincide. |
| PHCKB | An equal tap on the complementary node of stage 3, which also carries a dummy tap, so both nodes have the same load. Its rising edge comes 0.5000 periods after PHCK's at every corner run. |

d2s has two inverter stages on each side, each with a latch as strong as the inverters that drive it, and a spine driver of 28 PMOS and 24 NMOS fins on one side with an equal dummy on the other. The latches make both sides switch at the crossing of OUTP and OUTN, so the output duty cycle does not inherit the 60% of the ring nodes.

## Results

All figures come from the schematic, from `python3 benches/vco/bench.py --corner tt`, `--corner ss` and `--corner ff`. The taps are loaded with the cells that follow them in the loop: DIVCK drives the divider's first div23 cell, PHCK and PHCKB drive phase3 (three flop clocks each), OUTP and OUTN drive d2s, and d2s drives 25 fF times cscale.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|
| f_low_ghz (band 0, 0.2 V) | 0.955 | 0.646 | 1.463 | 2.0 at most |
| f_high_ghz (band 15, vdd − 0.2 V) | 5.739 | 4.522 | 7.093 | 4.0 at least |
| overlap_pct | 20.90 | 13.18 | 26.31 | 3 at least |
| span_min_pct | 45.4 | 35.8 | 51.5 | 22 at least over the ss window |
| top_ghz (band 15, vdd) | 6.570 | 5.179 | 8.004 | the divider must count it |
| acquisition_period_ns | 2.487 | 2.478 | 2.454 | the converter must recover within it |
| startup_failures | 0 | 0 | 0 | 0 |
| off_failures | 0 | 0 | 0 | 0 |
| off_current_ua | 78.7 | 136.4 | 38.9 | |
| cpu_s | 366 | 527 | 780 | 360 |

At ff nearly every run is repeated at a 1 ps step (see "Oscillator bench: running start at ff").

The overlap is the top of band k less the bottom of band k + 1, in percent of the top of band k, taken as the least over all adjacent pairs. The span is the top of a band over its bottom, less one, in percent. The acquisition period is the least, over every target from 2.0 to 4.0 GHz in 1 MHz steps, of floor(N.F) over the top (VCTRL at vdd) of the band picked for that target, where the picked band is the one that the logic's band search picks from each band's count at vdd/2, with ln f linear in VCTRL between the window's ends (see "Band choice in the oscillator bench"). With the earlier rule, the band whose line reaches the target nearest the middle of the window, it was set by 2.932 GHz in band 12 at tt (N = 11), by 2.170 GHz in band 12 at ss (N = 8) and by 2.483 GHz in band 6 at ff (N = 9). Band frequencies repeat to about 0.4% between runs of different length, because the plates of open band capacitors start at 0 V and move by leakage.

At tt the loop's operating points fall at these settings, read from the band table with ln f taken as linear in VCTRL and the band picked nearest mid-window:

| Frequency | Band | VCTRL |
|---|---|---|
| 3.08 GHz | 12 | 0.34 V |
| 3.83 GHz | 13 | 0.40 V |
| 4.0 GHz | 14 | 0.33 V |

At 4.0 GHz and tt the oscillator with its taps draws 6.9 mW and d2s draws 0.12 mW with its spine load (first loop, stand-in tap loads, latch of half the inverter's strength). Started with equal outputs in every stage (11, 00, 11, 00), the ring runs at its band's frequency in band 0 at 0.2 V and in band 15 at 0.2 V and vdd − 0.2 V at every corner. A weaker latch lets it lock into a slow mode at ff, and the start over threshold mismatch is run by hand with `--start-mismatch` (see "Ring start from equal outputs at ff"). With EN low, CLKOUT is low and d2s draws under 0.5 µA at every corner (see "d2s off state with the ring stopped").

## Benches

Run the oscillator bench from the repository root as `python3 benches/vco/bench.py --corner tt` (the run folder defaults to build/bench/tt, and `--dir` moves it). The deck is benches/vco/ring.sp, and the script sets its parameters and the VCTRL source. Each band takes one run from a running state with VCTRL stepped from vdd − 0.2 V to 0.2 V and, in band 15 and each band that might be picked, on to vdd for the band's top, then come three starts from equal outputs, 20 seeded starts from equal outputs in band 15 at 0.2 V (see "Ring start over threshold mismatch"), and one stop. The bench prints its figures and its own CPU time, and fails on any start-up or off-state failure. `simulate(setup, band, vctrl_source, stop=..., name=...)` runs the deck with a voltage or a source such as `PWL(...)` on VCTRL and returns the time, DIVCK, PHCK, PHCKB and CLKOUT columns followed by the supply currents, the eight ring nodes, OUTP and OUTN. `Sweep(setup).staircase(band, levels, guesses, name)` returns the frequency at each level of one run. The cost and the time step are in "Oscillator bench: CPU time".

The duty cycle over threshold mismatch is measured by `python3 benches/buffer/bench.py`. It picks the band whose frequency at vdd/2 is nearest 2.0 and 4.0 GHz and the VCTRL for each, then runs the ring and d2s with CLKOUT on the spine for 20 seeds (numpy default_rng seeds 1 to 20, 10 mV sigma of delvtrand on every transistor of the ring, its taps and d2s), each from the running state. Its deck is benches/buffer/duty.sp, and its taps other than OUTP and OUTN carry no load beyond their wire, because the tap buffers keep the ring from seeing them.
