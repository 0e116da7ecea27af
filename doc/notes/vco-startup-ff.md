# Ring start from equal outputs at ff

## What was seen

At ff, band 15 with VCTRL at 0.2 V, the ring started with equal outputs in every stage (11, 00, 11, 00 for the outputs p and n of stages 1 to 4) held that state for about 0.4 ns and then fell into a slow mode instead of its differential one. At the end of the bench's case (1 ns plus three periods of the band) the differential swing of stage 1 was −0.59 to 0.22 V, so `python3 benches/vco/bench.py --corner ff` counted the case as failed. The other two cases at ff (band 0 at 0.2 V, band 15 at 0.535 V) and all three cases at tt and ss ran at their band's frequency. Every figure in this note comes from the schematic, in the oscillator bench's deck with its loads.

The same case was run alone for 10 ns through the bench's own `simulate` (start from equal outputs, 100 s of CPU). The ring never reached its differential mode. From 0.66 ns on it repeated one pattern every 757.8 ps (1.32 GHz, against 5.45 GHz for the band), and 12 successive periods agreed to the time step. This is a stable limit cycle, not a slow start. The same start at 0.25 and 0.3 V also stayed in a slow mode, and at 0.4 V it started.

## Cause

In the slow mode one stage at a time has both inputs high. Both of its pull-ups are then off, its main NMOS devices are fully on, and both outputs sink together toward the starved tail (about 0.35 V each at ff). The latch shares that tail, and with both main NMOS devices conducting it cannot split the two outputs before the inputs move on. A fast rising input also lifts the node that it turns off to about 0.96 V, 0.23 V above vdd, through the gate-drain capacitance of the 856-fin main devices, and the starved tail needs about 150 ps to pull that node back through mid-rail. Both inputs of the next stage are therefore high for a long time, and the pattern passes round the ring. The mode needs a weak pull-down against strong pull-ups and little node capacitance, which is why it appears only at ff, cold, in band 15 and near the bottom of the control window.

## Why a longer case would not do

After each band load the band search waits 32 reference cycles (128 ns) before it counts, with VCTRL held at vdd/2 (SETTLE_CYCLES of band_search, and "kerfrac architecture", Logic). Because the slow mode repeats exactly, no wait lets the ring leave it, so the ring was changed and the length of the case was kept.

## Fix

The latch devices went from 428 to 642 fins, 3/4 of the main inverter, in analog/vco_stage.sp. The failing case was first rerun through `simulate` with other latch sizes in the run folder's copy of the cells, without threshold offsets (3 ns each, ff, band 15, equal start):

| Latch fins | VCTRL 0 V | 0.2 V | 0.3 V | 0.4 V |
|---|---|---|---|---|
| 428 | – | slow mode | slow mode | starts, 7.03 GHz |
| 440 | – | slow mode | – | – |
| 450 | – | slow mode | – | – |
| 460 | – | starts, 5.30 GHz | starts, 5.81 GHz | – |
| 480 | – | – | starts, 5.71 GHz | – |
| 500 | starts, 5.10 GHz | starts, 5.14 GHz | starts, 5.63 GHz | starts, 6.60 GHz |
| 535 | starts, 4.97 GHz | starts, 5.02 GHz | – | – |
| 642 | – | starts, 4.68 GHz | – | – |
| 856 | – | starts, 4.15 GHz | – | – |

A dash marks a point that was not run. Without offsets the edge lies near 455 fins at both 0.2 and 0.3 V. With 535 fins (5/8 of the inverter) the ring left the equal state at once and ran at its band's period from 0.55 ns after the start, and the oscillator bench met every row at tt, ss and ff. With 642 fins it runs at its band's period from 0.45 ns. Threshold offsets moved the edge, however (see the next section): with 535 fins one seed in 20 stayed in the slow mode at ff for 6 ns, and 642 fins started every seed. The stronger latch loads each ring node more and slows every band.

## Start over threshold mismatch

`python3 benches/vco/bench.py --corner C --start-mismatch` runs the bench's three start cases (band 0 at 0.2 V, band 15 at 0.2 V and at vdd − 0.2 V, each from equal outputs) for 20 seeds of threshold offsets (numpy default_rng seeds 1 to 20, 10 mV sigma of delvtrand on every transistor of the ring and its taps, drawn as in the buffer bench). A case passes when the last two periods show full differential swing at the band's frequency without offsets within 10%, because the offsets move the ring by a few percent at a fixed VCTRL. Its 60 runs cost 12 to 27 CPU-minutes a corner, far over what the oscillator bench can add, so it is run by hand. The bench itself runs a cut set, band 15 at 0.2 V for 20 seeds, and prints start_mismatch_failures (see "Ring start over threshold mismatch").

| Latch and corner | Band 0 at 0.2 V | Band 15 at 0.2 V | Band 15 at vdd − 0.2 V | CPU (s) |
|---|---|---|---|---|
| 535 fins, ff | 20 of 20 start, 1.455 to 1.534 GHz | 19 of 20 start, 4.831 to 5.114 GHz, seed 18 in the slow mode | 20 of 20 start, 7.458 to 7.782 GHz | 1470 |
| 642 fins, tt | 20 of 20 start, 0.921 to 0.975 GHz | 20 of 20 start, 3.791 to 4.024 GHz | 20 of 20 start, 5.555 to 5.792 GHz | 718 |
| 642 fins, ss | 20 of 20 start, 0.623 to 0.658 GHz | 20 of 20 start, 3.200 to 3.388 GHz | 20 of 20 start, 4.388 to 4.566 GHz | 946 |
| 642 fins, ff | 20 of 20 start, 1.418 to 1.492 GHz | 20 of 20 start, 4.509 to 4.775 GHz | 20 of 20 start, 6.870 to 7.167 GHz | 1628 |

Each row comes from `python3 benches/vco/bench.py --corner C --start-mismatch` with the latch named. Seed 18 with 535 fins was also run for 6 ns and stayed in the slow mode.

## Oscillator bench after the change

From `python3 benches/vco/bench.py --corner C` at each corner, with 642 fins:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| f_low_ghz | 0.955 | 0.646 | 1.463 | 2.0 at most |
| f_high_ghz | 5.739 | 4.522 | 7.093 | 4.0 at least |
| overlap_pct | 20.90 | 13.18 | 26.31 | 3 at least |
| span_min_pct | 45.39 | 35.76 | 51.46 |  |
| top_ghz | 6.570 | 5.179 | 8.004 |  |
| acquisition_period_ns | 2.487 | 2.478 | 2.454 |  |
| startup_failures | 0 | 0 | 0 | 0 at most |
| off_failures | 0 | 0 | 0 | 0 at most |
| off_current_ua | 78.7 | 136.4 | 38.9 |  |
| cpu_s | 366 | 527 | 780 |  |

With 428 fins the bench gave 2.448, 2.483 and 2.447 ns of acquisition period, and with 535 fins 2.377, 2.455 and 2.488 ns. With 642 fins it is set by 2.932 GHz in band 12 at tt (N = 11), 2.170 GHz in band 12 at ss (N = 8) and 2.483 GHz in band 6 at ff (N = 9), all above the 2.4 ns of pulse spacing that the converter bench takes as its bound. At ss f_high_ghz is now 4.522 GHz, against 5.536 GHz before, which leaves 13% over its limit in the schematic.

Every band slowed by more than 2% at every corner, by 6.6 to 19.2% (all frequencies in GHz, 428 fins first and 642 fins second):

| Band | tt at 0.2 V | tt at 0.5 V | ss at 0.2 V | ss at 0.465 V | ff at 0.2 V | ff at 0.535 V |
|---|---|---|---|---|---|---|
| 0 | 1.037 to 0.955 | 1.579 to 1.444 | 0.707 to 0.646 | 0.992 to 0.910 | 1.567 to 1.463 | 2.525 to 2.301 |
| 1 | 1.096 to 1.008 | 1.670 to 1.525 | 0.751 to 0.685 | 1.054 to 0.966 | 1.647 to 1.537 | 2.654 to 2.415 |
| 2 | 1.161 to 1.068 | 1.771 to 1.614 | 0.800 to 0.729 | 1.125 to 1.028 | 1.735 to 1.618 | 2.795 to 2.540 |
| 3 | 1.236 to 1.135 | 1.886 to 1.715 | 0.857 to 0.779 | 1.205 to 1.099 | 1.834 to 1.708 | 2.954 to 2.679 |
| 4 | 1.321 to 1.211 | 2.017 to 1.829 | 0.922 to 0.837 | 1.299 to 1.180 | 1.944 to 1.809 | 3.133 to 2.835 |
| 5 | 1.418 to 1.298 | 2.167 to 1.959 | 0.998 to 0.903 | 1.407 to 1.274 | 2.069 to 1.922 | 3.335 to 3.009 |
| 6 | 1.529 to 1.397 | 2.340 to 2.108 | 1.086 to 0.980 | 1.534 to 1.384 | 2.209 to 2.048 | 3.565 to 3.205 |
| 7 | 1.660 to 1.514 | 2.546 to 2.283 | 1.192 to 1.072 | 1.687 to 1.514 | 2.371 to 2.192 | 3.833 to 3.431 |
| 8 | 1.817 to 1.651 | 2.781 to 2.486 | 1.322 to 1.182 | 1.870 to 1.670 | 2.561 to 2.361 | 4.112 to 3.676 |
| 9 | 2.005 to 1.814 | 3.071 to 2.728 | 1.482 to 1.317 | 2.097 to 1.860 | 2.781 to 2.552 | 4.461 to 3.968 |
| 10 | 2.234 to 2.009 | 3.421 to 3.017 | 1.682 to 1.484 | 2.381 to 2.093 | 3.039 to 2.775 | 4.869 to 4.305 |
| 11 | 2.523 to 2.251 | 3.857 to 3.371 | 1.943 to 1.697 | 2.747 to 2.389 | 3.351 to 3.038 | 5.359 to 4.702 |
| 12 | 2.893 to 2.553 | 4.402 to 3.807 | 2.292 to 1.974 | 3.222 to 2.765 | 3.732 to 3.353 | 5.939 to 5.168 |
| 13 | 3.372 to 2.933 | 5.086 to 4.343 | 2.760 to 2.336 | 3.838 to 3.244 | 4.199 to 3.728 | 6.639 to 5.717 |
| 14 | 3.986 to 3.403 | 5.930 to 4.990 | 3.376 to 2.795 | 4.619 to 3.837 | 4.769 to 4.173 | 7.473 to 6.355 |
| 15 | 4.734 to 3.947 | 6.928 to 5.739 | 4.122 to 3.331 | 5.536 to 4.522 | 5.451 to 4.683 | 8.454 to 7.093 |

The figures with 428 fins come from the same bench in the clean-clone run of the configuration, whose cells and deck differ from the present ones only in the latch.

The bands that band search picks for each N move up by about one band:

| N | ff | tt | ss |
|---|---|---|---|
| 8 | 2 to 4 | 8, 9 | 11, 12 |
| 9 | 4 to 6 | 9, 10 | 12 |
| 10 | 6, 7 | 10, 11 | 12, 13 |
| 11 | 7, 8 | 11, 12 | 13 |
| 12 | 8, 9 | 12 | 13, 14 |
| 13 | 9, 10 | 12, 13 | 14 |
| 14 | 10, 11 | 13 | 14, 15 |
| 15 | 11, 12 | 13, 14 | 15 |
| 16 | 12 | 14 | 15 |

Under the RANGE settings by corner and N in "Converter range table", five cells of the present table no longer match the corner that now picks them, and each holds 0. At tt band 9 at N = 8 and band 10 at N = 9 need RANGE 2, and band 11 at N = 10 and band 12 at N = 11 need RANGE 1. At ff band 12 at N = 15 needs RANGE 1. Every other picked cell matches, and no cell is picked at the same N by two corners. The least half-span of any band, (top − bottom)/(top + bottom) over the window, is 18.50% at tt, 15.17% at ss and 20.47% at ff, all in band 15 (14.64% at ss before).
