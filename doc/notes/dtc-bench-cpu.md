# Converter bench: CPU time

## Runs

The plan gives the converter bench 700 CPU-seconds a corner (Architecture, Verification). At every corner the bench runs band search on the ring for 2, 3 and 4 GHz, then three trains through phase3, two at a time. At ss the 4 GHz train goes on into the all-code run, because the INL row is judged there. The spur bench makes the same all-code run at 3.08 GHz through the model fit at every corner.

The run below is the converter bench at ss before the changes in this note (`python3 benches/dtc/bench.py --corner ss`, schematic, commit 81898ad, run folder /work/runs/dtc/dtc_ss_before). Other simulations loaded the machine, but less than in CI, where the same bench took 1,720 s.

| Run | Pulses | Largest step | CPU |
|---|---|---|---|
| Band search, bands 0, 15, 7, 11, 9, 10, 13 and 14 | | | 142 s |
| 2 GHz stepped train, band 11, RANGE 0 | 10 | 5 ps | 74 s |
| 3 GHz train, band 13, RANGE 0 | 3 | 5 ps | 31 s |
| 4 GHz stepped train and all 128 codes, band 15, RANGE 0 | 139 | 5 ps | 695 s |
| Bench, every run | | | 942 s |

The all-code part takes about 600 s of the 4 GHz train, two thirds of the bench at ss, and only the INL comes from it.

## Band search

The bisection over 16 bands ran bands 0 and 15 at every search, because it first checked the ends, and then halved the range from the middle. Each probe is now guessed from the nearest band already run, taking 12% from one band to the next until two bands have been run, and the ends are run only when a frequency lies near them. The picked band is the same as before. A test checks it against the choice over every band, for frequencies from 1.6 to 5 GHz on bands with uneven steps, and the three searches run six or seven bands there instead of eight to ten.

## Largest step

A larger step than 5 ps moves the INL too far. Each row below is one run at ss, 4 GHz, RANGE 0, with codes 0 and 127 at 2.3 ns, then code 0 uncounted and codes 0, 8, 16 to 120 and 127 at the all-code spacing of 1.75 ns (run folder /work/runs/dtc/study, schematic). The INL is taken against the line through codes 0 and 127 of that run.

| Largest step | Time points | CPU | Worst INL | Largest change of one code's INL against 5 ps |
|---|---|---|---|---|
| 4 ps | 10,252 | 164 s | 0.266 LSB | 0.099 LSB |
| 5 ps | 8,203 | 148 s | 0.294 LSB | |
| 6 ps | 6,838 | 89 s | 0.366 LSB | 0.348 LSB |
| 7.5 ps | 5,473 | 91 s | 0.386 LSB | 0.459 LSB |
| 10 ps | | | collapsed at 20.4 ns | |
| 12.5 ps | | | collapsed at 1.7 ns | |
| 5 ps, chgtol 2e-16 | 11,211 | 185 s | 0.301 LSB | 0.156 LSB |
| 10 ps, chgtol 2e-16 | 9,918 | 149 s | 0.358 LSB | 0.263 LSB |

The worst INL moves by 0.028 LSB from 4 to 5 ps and by 0.072 LSB from 5 to 6 ps, so 5 ps is the largest step that keeps the INL within 0.05 LSB. A tighter charge tolerance lets the truncation error set the step at the edges, but with a 10 ps limit it took as long as 5 ps without it and moved the INL more. Note that single codes move by up to 0.1 LSB even between 4 and 5 ps, which the spur bench's 128-code table carries. Above 5 ps the codes move by several tenths of an LSB in no pattern, so the error no longer cancels against the end-point line.

The 2 GHz train is held to 5 ps as well. At 10 ps (T/50 there) its gain error moved from 0.372 to 0.066% (same run folder, codes 0 and 127 only).

## Code spacing

The all-code conversions come 3T + 0.95 ns apart, rounded up to whole periods, which is 7 periods at 4 GHz and 6 at 3.08 GHz. In the ss run above the common reset ended 1.647 to 1.659 ns after P0 rose, and the next stage 1 input edge came at least 117 ps after that. One period less would put that edge 133 ps inside the reset, so the spacing is already the shortest that recovery allows at ss. A shorter spacing at the faster corners would have to be chosen from the corner, which the bench does not do.

## Collapse at ff

At ff every converter run stalls at 5 ps on its first try and is repeated at a smaller step, as in the divider bench. The stall costs a few seconds, but the repeat runs the whole train at 3 ps. The tries below were made on a 4 GHz train at ff, RANGE 1, with codes 0 and 127 (run folder /work/runs/dtc/collapse). The 5 ps stall comes at 0.31 ns, on phase3's power-up edge of P05, and the message names the node ring.

| Change at 5 ps | Result |
|---|---|
| Gear; trtol 1; trapezoidal damping (xmu 0.45, 0.4) | collapses at 0.30 to 0.44 ns |
| itl4 40 or 100; reltol 1e-4; vntol 1e-8 with abstol 1e-14 | collapses at 0.31 to 0.42 ns |
| rshunt 1e12; gmin 1e-15; the default sparse solver instead of KLU; tstep 0.1 ps | collapses at 0.31 ns |
| 0.15, 2, 20 or 50 fF on the ring nodes | collapses at 0.31 to 0.45 ns |
| Supplies ramped over 1 ns instead of 0.25 ns | collapses at 2.44 ns |
| chgtol 1e-15 | collapses at 0.30 ns |
| chgtol 2e-16 | runs, 5,898 points and 135 s |
| chgtol 1e-17 | runs, 13,748 points and 225 s |
| 4 ps, no other change | collapses at 7.8 ns |
| 3.5 ps, no other change | runs, 4,715 points and 65 s, but the spur bench's all-code run at ff collapsed at 3.5 ps after about 370 s of CPU |

The runs with a tighter charge tolerance pass because the truncation error then cuts the step at the fast edges, but they cost about twice as much as a fixed step of 3.5 ps. A 3.5 ps rung was tried in the retries, and it failed in the long run (run folder /work/runs/dtc/spur_ff_after, stopped once the 3 ps repeat had started), so the retries stay at 5, 3, 2 and 1.5 ps. The cause of the stall inside the solver was not found.

## Results

The converter bench at ss was run again with the band search above (`python3 benches/dtc/bench.py --corner ss`, schematic, run folder /work/runs/dtc/dtc_ss_after). It picked the same bands and printed the same figures to the last digit.

| Figure | Before (dtc_ss_before) | After (dtc_ss_after) |
|---|---|---|
| gain_error_pct | 0.3716 (0.372, 0.317 and 0.275% at 2, 3 and 4 GHz) | 0.3716 (the same) |
| step_errors | 0 | 0 |
| inl_lsb | 0.3719 (+0.372 LSB at code 31) | 0.3719 (the same) |
| Repeat of codes 0 and 127 at 1.75 ns | 0.207 LSB | 0.207 LSB |
| Band search | 8 bands, 142 s | 6 bands, 80 s |
| 2, 3 and 4 GHz trains | 74, 31 and 695 s | 79, 27 and 694 s |
| cpu_s | 942 s | 879 s |

The bench was also run at ff after the change (run folder /work/runs/dtc/dtc_ff_after, no run before it on this machine). It printed gain_error_pct 0.7247 (0.725 in CI's last run), step_errors 0, least_width_ps 181.4 and cpu_s 575. Band search ran nine bands there in 246 s, where the bisection would have run eleven, because the mid-window frequencies of the low bands at ff step by only 5 to 6% a band. The probe now takes the step between bands from the two bands run nearest the target once it has them. Replayed on the band ends of that run, it runs eight bands at ff (7, 4, 2, 1, 8, 9, 12 and 11) and the same six at ss, and picks the same bands. That replay was not followed by another ff run. Eight of the nine band runs stalled at 2 ps and were repeated at 1 ps, as described in the note on the oscillator bench's running start at ff, and each train stalled at 5 ps and ran at 3 ps.

The bench still takes more than 700 s at ss, because the all-code run alone takes about 600 s here, and more under CI's load. It can only come down with a larger step or a shorter spacing, and the sections above show that neither holds the INL and the recovery.

The spur bench's all-code call was run at ff through model/fit.py's converter() with all 128 codes, 3.08 GHz and RANGE 1, from a driver in the run folder (/work/runs/dtc/spur_ff_before, commit 81898ad). The 5 ps try stalled at once, and the 3 ps repeat took 1,211 s of CPU (1,247 s of wall time) and gave a worst INL of −1.183 LSB at code 106, a span of 1.00517 of 127/128 T, a latency of 372.9 ps, and codes 0 and 127 repeated within 0.035 LSB. The spur bench's all-code run is unchanged by this note, since its step and spacing are those above, so it was not run again after the change. The attempt with 3.5 ps is the one described under "Collapse at ff".

## INL function

The INL row takes the worst absolute end-point error of the 128 codes, and inl.txt holds every code's signed error, both from kerfrac.dtc_figures. The only known answer used to be a bow above the line. A copy of the figure code whose INL dropped the absolute value (run folder /work/runs/dtc/planted) passed all 13 tests of that version and fails 3 of the present ones, which add a bow below the line, single codes of both signs in both orders, the scale of the end-point step and a tilted line.

## Arbiter run

The sampling rows (note "Sampling EARLY") add one run of the arbiter alone, five reference cycles of 4 ns at a largest step of 1.5 ps, and read FBCLK and FB from the trains' own waveforms. In the runs of commit 4cf8cc3 (`signoff sim signoff/kerfrac.toml dtc --corner C`, schematic) it took 9.2, 8.5 and 7.4 s of CPU at tt, ss and ff, and the bench took 217.6, 788.4 and 410.3 s in all. Other helpers' runs loaded the machine, so the bench's totals are not comparable with the runs above. The run is about 1% of the bench at ss.

## After the replica reset and the top-band case

The converter's reset now comes from a replica of its slowest path (see the note "Converter at the top band"), and the bench has one more case, six codes at the corner's top band with VCTRL at vdd. Both cost CPU: the replica adds devices to every converter run, and the case adds one ring run and one train. The attempts below were made to keep the bench inside its 700 s at ss. Every run is the schematic, made while other simulations loaded the machine, so CPU seconds from different hours differ for the same deck (the earlier bench's 2 GHz train took 61 s in CI's run and 49 s here). The time points, which the load does not move, are given where they decide.

| Attempt | Runs | Result | Kept |
|---|---|---|---|
| A copy of all six units that carry P1 at code 127 as the replica | Two 4 GHz trains at ss side by side, the earlier reset against the copy, 3,903 time points each (/work/runs/dtc2/c_old_ss4, c_new_ss4) | 39 s against 50 s, 28% more a time point; the bench at ss took 973 s (commit 2fe4129, its top-band case at the acquisition spacing) | no |
| Two replica units, the second with the bank and gate load of stages 2 to 6 | The same pair of trains (/work/runs/dtc2/c_old_ss4b, c_r2_ss4) | 43 s against 47 s, 9% more a time point; the bench at ss took 817 s (commit 82d662b) | yes |
| Top-band codes 3T + 0.95 ns apart (8 periods at 5.18 GHz) instead of the acquisition spacing (12 periods) | ss, commits 2fe4129 and 82d662b | 18.45 against 13.82 ns simulated at a 3.86 ps largest step (3,589 time points in the shorter run); 76 s with the six-unit copy against 46 s with two units; 0 edges lost in both | yes |
| All-code run at 6 periods a code at 4 GHz (RECOVERY 0.70 ns) with a margin delay in the replica | One ss train of codes 0 and 127 at 1.50 ns with the six-unit copy, its delay on 0.5 fF and a 2 fF hold (/work/runs/dtc2/p10_ss4); the two-unit replica with its delay on 1 fF at 7 periods (/work/runs/dtc2/c_r2_ss4) | the reset ended 1 to 7 ps after the next P0 in the first, and 1.50 ns after P0 in the second, so 6 periods did not hold | no |
| The replica without its margin delay, then the all-code run at 6 periods a code at 4 GHz | ss, the 4 GHz train alone at 7 periods (/work/runs/dtc2/allcode7_ss) against the bench at 6 periods (commit 7d97253) | 51,154 against 44,703 time points, 502 s against 442 s; figures below | yes |

Without the margin delay the reset starts 114 ps after stage 6's last unit at 4 GHz and ss (71 ps at ff and 7 GHz, the least found) and ends 1.36 ns after P0, so the next P0 at 1.50 ns leaves 136 ps. A shorter reset hold was not tried, because at ss the pulse ends only 81 to 87 ps after stage 1's ramp is below 5 mV, at RANGE 0, 2 and 3.

The 6-period spacing moves no figure beyond its accuracy. The two runs below are the same design at ss, 4 GHz and RANGE 0.

| Figure | 7 periods (allcode7_ss) | 6 periods (bench, commit 7d97253) |
|---|---|---|
| inl_lsb | 0.3648 (+0.365 LSB at code 63) | 0.3624 (+0.362 LSB at code 63) |
| Largest change of one code's INL | | 0.013 LSB |
| Every code's delay | | 0.11 to 0.15 ps later |
| Repeat of codes 0 and 127 at the short spacing | 0.175 LSB | 0.241 LSB |
| Gain error at 4 GHz | 0.341% | 0.341% |
| step_errors | 0 | 0 |
| least_width_ps | 349.86 | 349.90 |

At 3.08 GHz, where the spur bench runs its all-code run, 3T + 0.70 ns still rounds up to 6 periods, so that run is unchanged.

## Bench before and after

The bench at ss was run before and after within half an hour, at about the same load: the earlier bench from commit ad3660e in a copy of that tree (`python3 benches/dtc/bench.py --corner ss`, /work/runs/dtc2/old_ss), and the present one through `signoff sim signoff/kerfrac.toml dtc --corner ss` (commit 7d97253, run log /work/runs/dtc2/logs/dtc_ss_4_command.log).

| Run | Before (ad3660e) | After (7d97253) |
|---|---|---|
| Band search | 74 s | 71 s |
| Top band at VCTRL = vdd, one ring run | | 1 s |
| 2 GHz stepped train | 49 s | 50 s |
| 3 GHz train | 14 s | 17 s |
| Top-band codes | | 30 s |
| 4 GHz stepped train and all 128 codes | 425 s | 390 s |
| cpu_s | 562 s | 560 s |

| Figure | Before | After |
|---|---|---|
| gain_error_pct | 0.3716 | 0.3660 |
| step_errors | 0 | 0 |
| latency_2g_ps | 881.9 | 880.9 |
| least_width_ps | 350.2 | 349.9 |
| inl_lsb | 0.3719 | 0.3624 |
| top_band_edges_lost | 6 (hand run of the earlier deck, /work/runs/dtc2/p_old_ss) | 0 |

The figures moved with the reset, not with the cuts (the INL by 0.0024 LSB of the 0.0095 between the columns, see the table above). The bench now costs what it cost before the top-band case was added. In the clean-clone CI run of c584f82 the earlier bench took 718 s at ss, so at the same ratio the present one would take about 716 s there, still just over 700 s. The cuts left are small: the top-band train's tail and the time before its first pulse are a few percent of their runs, and the all-code run already sits at the largest step and, now, at the shortest spacing that the reset allows.

## In CI

In the clean-clone CI run of f612b0c the converter bench took 197, 546 and 375 s of CPU at tt, ss and ff, inside its 700 s at every corner, with the replica reset, the top-band case and the arbiter run for the sampling rows.
