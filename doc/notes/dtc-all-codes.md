# Converter all-code run

The converter's INL (dtc_inl) and the fractional spur (frac_spur) both need the delay of every one of the 128 codes. Both come from one stepped transient through phase3, driven from the ring's clock period. The converter bench runs it at 4 GHz at every corner, and the spur bench runs it at N = 12 + 2592/8192 (3.08 GHz) through the model fit. INL is taken against the end-point line over codes 0 to 127, in LSB of T/128.

## Cost of the first runs

The deck holds 550 transistors.

| Part | Transistors |
|---|---|
| dtc: six dtc_stage (three pi_unit of 13 and two mux2 each, 51 a stage) | 306 |
| dtc: code_reg (seven code_latch of 10) | 84 |
| dtc: own devices and two mux2 | 60 |
| phase3 (six retime_ff of 11) | 76 |
| bench: clock buffers, DIVOUT buffer, FB load | 24 |

Nearly every step of these runs is taken at the largest step, so the cost follows the simulated time over that step. In a run of 23 conversions, 90% of the CPU went to device evaluation (3.7 Newton iterations a time point), 4% to the matrix factor and 1% to the solve.

| Run (ss, 4 GHz, RANGE 0 unless stated) | Simulated | Time points | CPU |
|---|---|---|---|
| Two 64-code trains, 2 ps, trapezoid clock, 2.5 ns spacing (the earlier hand run) | 2 × 132 ns | 2 × 72,117 | about 2,700 s |
| 8 codes, 2 ps, trapezoid clock, default solver | 24.6 ns | 13,365 | 254 s |
| Same with KLU | 24.6 ns | 13,365 | 214 s |
| 8 codes, 2 ps, sine clock, KLU | 24.6 ns | 12,292 | 200 s |
| 8 codes, 5 ps, trapezoid clock, default solver | 24.6 ns | 6,093 | 134 s |
| 8 codes, 5 ps, sine clock, KLU | 24.6 ns | 4,924 | 101 s |
| 8 codes, 10 ps, sine clock, KLU | 24.6 ns | 2,467 | 42 s |
| 23 codes (9 at the acquisition spacing, 14 at 1.75 ns), 5 ps, sine clock, KLU | 54.6 ns | 10,924 | 173 s |
| ff, 6 codes, 3 ps, sine clock, KLU | 16.6 ns | 5,532 | 76 s |
| tt, 3.08 GHz, 6 codes, 5 ps, sine clock, KLU | 17.3 ns | 3,476 | 52 s |
| tt, 3.08 GHz, 130 codes (spur bench's fit, first try), 5 ps, sine clock, KLU | 259 ns | 51,804 | about 975 s |

These runs were made while other simulations loaded the machine, so the CPU per time point (16 to 25 ms) is close to CI's. The same spur bench run took 975 s and 1,300 s of CPU on two tries under different load.

## What was taken

- The largest step is 5 ps (T/50 at 4 GHz) instead of 2 ps, which replaces the 2 ps start given in the note on bench convergence. Against 2 ps runs of the same codes, every delay moved by at most 0.2 ps, and the difference between any two codes by at most 0.14 ps (0.07 LSB). At 10 ps the delays moved by up to 2.1 ps, about one LSB, so 5 ps is kept. At ff a 5 ps or 4 ps run stops with "Timestep too small" within the first nanosecond, while 3 ps runs through, so the retries go 5, 3, 2 and 1.5 ps. The note on the converter bench's CPU time checks 4, 6 and 7.5 ps against 5 ps and lists what was tried against the stall at ff.
- The ring nodes under the clock buffers are driven by sine waves that cross mid-supply at the same times and with the ring node's slope (π VDD/T) through the same 300 Ohm. A trapezoid sets four breakpoints a period, each of which cuts the step. The sine saves 8% of the time points at 2 ps and 19% at 5 ps, and it moved no delay by more than 0.01 ps against the trapezoid at 2 ps. The converter's range still comes from the clock's period. The figures do not depend on the ring's jitter, so the ring itself is not needed.
- KLU replaces the default solver (16% less CPU at the same time points, the same delays to 0.01 ps).
- The conversions of the all-code part come 3T + 0.95 ns apart, rounded up to whole periods. At ss and 4 GHz the common reset ends 1.65 ns after P0 rises and the next P0 comes at 1.75 ns (7 periods). At 3.08 GHz the spacing is 6 periods (1.95 ns). The train starts with conversions at the acquisition spacing, and codes 0 and 127 of the all-code part must repeat their delays there within 0.5 LSB, or the bench fails. In the 23-code run every code at the short spacing came 0.34 to 0.37 ps (0.18 LSB) later than at the acquisition spacing, the same for codes 0, 40, 120 and 127, so the end-point line takes it out.
- One uncounted conversion at code 0 comes between the opening codes and the counted codes, so every counted code follows a conversion one code below it (code 0 follows code 0). Without it, the first spur bench run at tt (3.08 GHz, 6 periods) gave code 0 1.29 ps (0.51 LSB) later than in the opening codes, against 0.38 ps for code 127, and failed the repeat check. Code 0 was the only counted code that followed a step across the whole range.
- At 4 GHz the all-code part follows the stepped train of that frequency (codes 0, 127, 40 and 120 at the acquisition spacing and the two 4 ns gaps), so one run gives the 4 GHz span, the step errors, the least width and the INL. The separate 4 GHz train is gone.

## What was not taken

- Fewer periods of settling. The run starts 2 ns before its first input pulse and ends about 2.4 ns after its last, together 2% of the run.
- A larger step than 5 ps, for the accuracy above.
- Looser Newton tolerances. With reltol = 2e-3, or with abstol = 1e-10 and vntol = 1e-5, the 8-code run at 5 ps took 2% fewer iterations.

## Results

The converter bench at ss (`python3 benches/dtc/bench.py --corner ss`, schematic, band search picked bands 10, 13 and 15, RANGE 0 at 2, 3 and 4 GHz) printed these figures. The 4 GHz run held 138 pulses over 254 ns (51,173 time points at 5 ps).

| Figure | Value | Earlier runs at ss, 2 ps, trapezoid clock |
|---|---|---|
| inl_lsb | 0.337 (−0.337 LSB at code 113) | 0.31, from two 64-code runs |
| gain_error_pct, worst | 0.428 (3 GHz) | 0.391 (2 GHz) |
| gain error at 2, 3, 4 GHz | 0.364, 0.428, 0.312% | 0.391, 0.346, 0.273% |
| step_errors | 0 | 0 |
| latency_2g_ps | 881.7 | 881.4 |
| least_width_ps | 350.1 | 350.2 |
| width_margin | 1.428 | 1.428 |
| Codes 0 and 127 repeated at 1.75 ns | within 0.18 LSB | |

| Run | CPU |
|---|---|
| Band search (nine bands) | 242 s |
| 2 GHz stepped train | 133 s (321 s at 2 ps) |
| 3 GHz train | 42 s (102 s at 2 ps) |
| 4 GHz stepped train with all 128 codes | 1,002 s (344 s for the stepped train alone at 2 ps) |
| Bench, every run | 1,419 s |

The bench printed cpu_s = 1,361 s, the sum of the last try of each run name. It now prints the CPU of every ngspice run it started, retries included. With inl_lsb at every corner the bench takes about 460 s more than before at ss, against about 2,700 s for the earlier INL run alone. It stays above 15 minutes, because the all-code part is 224 ns of conversions at 5 ps, and at ff, where the runs go at 3 ps, it will take longer still.

The spur bench takes the 128 delays from the same kind of run at 3.08 GHz, led by codes 0 and 127 at the fit's spacing (7 periods) and the uncounted code 0. At tt and ss (`python3 benches/spur/bench.py --corner tt`, and `--corner ss`, schematic runs, model fitted at that corner) it printed the figures below.

| Corner | Band, RANGE | Converter INL at 3.08 GHz | Repeat of codes 0 and 127 | frac_spur_dbc | Bench CPU | All-code run |
|---|---|---|---|---|---|---|
| tt | 12, 0 | −0.903 LSB at code 82 | 0.10 LSB | −62.5 dBc at 12.695 MHz | 1,365 s | 1,300 s |
| ss | 14, 0 | −0.453 LSB at code 106 | 0.16 LSB | −71.2 dBc at 15.625 MHz | 1,454 s | 1,341 s |

The spur bench has not been run at ff. There the all-code run goes at 3 ps, so it should take about 1.7 times as long as at tt.

The converter's INL at 3.08 GHz and tt is larger than at 4 GHz and ss. The row dtc_inl is judged at ss and 4 GHz only.

## Later change

With the converter's replica reset (see the note "Converter at the top band") the reset ends 1.36 ns after P0 at 4 GHz and ss, and the all-code conversions come 3T + 0.70 ns apart, which is 6 periods at 4 GHz and still 6 at 3.08 GHz. The note "Converter bench: CPU time" compares the INL at 6 and 7 periods.
