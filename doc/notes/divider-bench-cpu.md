# Divider bench: CPU time

## Runs

The divider bench has 800 CPU-seconds a corner under CI's load (Architecture, Verification). It makes four runs, one after another.

| Run | Transistors | Length | Method and largest step |
|---|---|---|---|
| Ring in its top band | about 165 | 2 ns | trapezoidal, 1 ps |
| retime_ff sweep | about 50 | 48 steps of D, 26 ns | trapezoidal, 2 ps |
| Count at 2.0 GHz, moduli 8 to 16 | 256 | 154 input periods, 77.6 ns | Gear, 2.5 ps |
| Count at the top frequency, moduli 8 to 31 | 256 | 514 input periods, 64.6 to 99.7 ns | Gear, 2.5 ps |

The count runs hold no ring. Their 256 transistors are the divider (156), phase3 (76), the three taps (18) and the converter's input gates (6), and the ring nodes come from sources through 100 Ω with 20 fF. Each count run takes its largest step at nearly every point, so its cost is its length over the largest step, at about 3 Newton iterations a point (3.8 at the top frequency).

## Ring node sources

The ring nodes are driven by B sources whose wave is a function of the simulation time (benches/divider/ring_edges.sp). Each edge is a raised cosine whose span is the measured 20-80% time divided by 0.41, the rise is centred at 0.3 and the fall at 0.8 of the period, and the levels are 0 and vdd. The sources therefore set no breakpoints, unlike pulse sources, whose four corners a period each cut the step to a tenth of the gap to the next corner. The second node runs half a period later. Both stay low until the middle of their first flat low phase after 300 ps, so the supply ramp and the first ring edge do not overlap. The retime_ff sweep takes its clock from the same wave.

## Moduli and run length

A 2.0 GHz input can only carry the moduli that N.F from 8.0 to 16.0 sets, N alone or N plus the carry, which is 8 to 16. Band search and acquisition can hold the lowest band near 2.0 GHz whatever the target, so the bench does not narrow this further with a band's frequency that only a simulation knows. The 2.0 GHz run counts 8, 16, 15, 16, 9, 14, 10, 13, 11 and 12, so every one of those moduli is counted once and 15 and 16 are crossed both ways. The top-frequency run keeps every modulus from 8 to 31, as before. Both runs start with three cycles at 8 that leave power-up and are not counted.

The stop time is the sum of the sequence plus 4 input periods for the first DIVOUT edge and 2 for the last cycle to close. The cycles after power-up are shorter than 8 periods (2 and 4 at tt, 2 and 6 at ff, and at ss 3 with the count starting a cycle earlier), so the settling cycles leave at least 8 periods more, and every run in the table below closed at least one whole cycle after its last counted one. The earlier allowance of 12 and 10 periods left four uncounted cycles of 8 at the end of both runs at tt (/work/runs/div/before_tt). A run that stops before its last counted cycle closes fails, because the programmed cycles are not found.

The retime_ff sweep steps D from 33 ps before to 14 ps after the clock's ring node midpoint, instead of 45 ps before to 21 ps after. At the sign-off corners setup stays below 20 ps and hold below 10 ps, and D's gates track the clock's tap within 5 ps, so the sweep still brackets both with room. Each direction of D is sampled every 2 ps, and the sweep's start stays odd so that the samples fall on the same picoseconds as before. A sweep from 32 ps moved every setup and hold time by about 1 ps and retime_slack_ps from 10.77 to 11.76 ps at tt (run folder /work/runs/div/after_tt_lead32).

## Collapsed first try

### What was seen

Until this change each count run first tried the trapezoidal rule at 5 ps and ran again with Gear at 2.5 ps when the step collapsed ("Timestep too small"). In the clean-clone CI run of 23f3ff4 the 2.0 GHz run collapsed at tt after 505 s, and the whole bench took 1919 s at tt. In the hand run at tt before this change (/work/runs/div/before_tt) both count runs collapsed, the 2.0 GHz run after 278 s and the top-frequency run after 63 s, and the two tries were a third of the bench's 1050 s. At ff both count runs collapsed within their first nanoseconds, after 2 and 3 s (/work/runs/div/before_ff).

### Cause

The step collapses where a 5 ps step crosses a tap edge. Once the Newton iteration of one time step fails, ngspice cuts the step by 8 again and again, no try converges, and the run stops at a step of 6.25e-24 s. The same run with a shorter largest step passes that edge. These checks were made on the 2.0 GHz count deck at ff over its first 3 ns (run folder /work/runs/div/p_ff1, schematic):

| Deck | Result |
|---|---|
| As built, trapezoidal, 5 ps | collapses at 0.9275 ns, cause unrecorded |
| As built, itl4 100 | the same |
| Gear, 5 ps | collapses at 0.6625 ns |
| MOD bridges replaced by fixed sources | collapses at 0.9275 ns on node ring |
| The same without the PHCKB tap, the divider or phase3 | collapses at 1.4275, 0.6625 and 0.6625 ns on node ring |
| The same with the ring node's resistor at 1 Ω instead of 100 Ω | collapses at 0.9275 ns on node ring |

One vco_tap driven by the ring-node source through 100 Ω and 20 fF, with nothing else on the deck, collapses in the same way. Its collapse at 1.1625 ns took about 3500 Newton iterations, against 670 for the 250 time points before it. Over 50 ns at ff it gave these results:

| Input | Trapezoidal 5 / 4 / 3 / 2.5 ps | Gear 4 / 3 / 2.5 ps |
|---|---|---|
| 2.0 GHz | collapses / runs / runs / runs | runs / runs / runs |
| 6.5 GHz | collapses / collapses / collapses / runs | collapses / collapses / runs |
| 8.0 GHz | runs / collapses / runs / runs | collapses / collapses / runs |

A sine source in place of the raised cosine collapses at 5 ps as well, on the tap at 4 GHz without the resistor and on two inverters at 2 and 4 GHz. A pulse source passed the 20 ns tried, because its corners cut the step, which costs about twice the points (see above). The two inverters, driven by the 2 GHz sine through 100 Ω and 20 fF, collapse at 5 ps with reltol 1e-4, abstol 1e-9, vntol 1e-4, chgtol 1e-16, gmin 1e-10, or rshunt 1e9 or 1e12, each at the same or a later edge. The failure is therefore not in one element of the deck. Whether a step passes depends on where the time points fall on the edge, so a setting that passes one corner and frequency can fail at the next. Why a failed step never converges again at a smaller step was not found. The kit's BSIM-CMG has no voltage limiting, and ngspice may start the shorter step from the failed iterate rather than from the last accepted solution. Either may explain it, but neither was checked.

### Fix

Both count runs take Gear at 2.5 ps from the start, the one setting that has completed every count run in which it was tried (the runs at tt and ff in the earlier version of this note, and every run in the table below). Gear at 1.8 ps stays behind it as a fallback. When a try collapses, its log is kept as count_LABEL_METHOD_STEPps.log, and the progress line names the time and node of the collapse.

## Results

CPU time of each run from `python3 benches/divider/bench.py --corner CORNER --dir DIR`, schematic, with other benches running on every core (load average 8 to 10 on 8 cores). "Before" is commit 81898ad (at ff from its tree in /work/runs/div/code_before), "after" is this change.

| Corner, run folder | Ring (s) | Flop sweep (s) | Count at 2.0 GHz (s) | Count at the top (s) | Bench (s) | count_errors | retime_slack_ps |
|---|---|---|---|---|---|---|---|
| tt before, /work/runs/div/before_tt | 6.2 | 15.2 | 278 (trap, collapsed) + 514.8 (Gear, 106 314 points) | 63 (trap, collapsed) + 173.3 (Gear, 32 475 points) | 1050.5 | 0 | 10.77 |
| tt after, /work/runs/div/after_tt | 8.5 | 15.0 | 146.9 (Gear, 31 073 points) | 164.7 (Gear, 31 501 points) | 335.1 | 0 | 10.77 |
| ff before, /work/runs/div/before_ff | 7.4 | 17.5 | 2 (trap, collapsed) + 506.3 (Gear, 106 316 points) | 3 (trap, collapsed) + 159.7 (Gear, 26 729 points) | 696.2 | 0 | 9.09 |
| ff after, /work/runs/div/after_ff | 7.4 | 8.8 | 120.7 (Gear, 31 075 points) | 127.2 (Gear, 25 930 points) | 264.1 | 0 | 9.09 |
| ss after, /work/runs/div/after_ss | 6.3 | 16.1 | 173.3 (Gear, 31 072 points) | 218.6 (Gear, 39 960 points) | 414.3 | 0 | 17.91 |

The clean-clone CI run of 23f3ff4 gave 1919, 806 and 1272 s at tt, ss and ff, with retime_slack_ps of 10.8, 17.7 and 9.09 ps and no count error. Its 1919 and 1272 s at tt and ff are both 1.83 times the hand runs before this change (1050 and 696 s). At that ratio the bench after this change stands for about 610, 760 and 480 s in CI at tt, ss and ff.

Run under signoff (`signoff sim signoff/kerfrac.toml divider --corner ss` from this change), the bench printed the same figures at ss with 422.4 s, and both rows were met. Gear at 2.5 ps also ran both count runs at two crossings by hand: ff_hot, where the trapezoidal try had collapsed after 559 s in the crossing runs, took 352.9 s with 0 count errors and 10.39 ps of retime slack (/work/runs/div/after_ff_hot), and ss_cold took 316.6 s with 0 count errors and 15.75 ps (/work/runs/div/after_ss_cold).

retime_slack_ps is the hold slack of the flop on DIVOUT in the top-frequency run at every corner. It is unchanged at tt (10.7689 ps before and after) and at ff (9.087 ps against 9.09 ps). At ss it reads 17.91 ps against 17.7 ps. The sweep samples each direction of D every 2 ps, so the figure is good to about 1 ps. The ss figure of CI came from a run whose counts may have used the trapezoidal rule at 5 ps, as the earlier hand runs at ss did, and the method moves the edges by a fraction of a picosecond.

## Still open

ss now costs the most, because its top band is the slowest (5.18 GHz, so 99.7 ns of top-frequency count against 78.5 ns at tt), and it is the corner nearest the budget. The count runs are set by the largest step. A largest step above 2.5 ps needs either a step control that takes short steps only across the edges, or the cause of the step that does not recover inside the model. The earlier version of this note tried the first at tt with breakpoints every 5 ps around each edge (2.6 times the points) and with a step-pacing capacitor (as many points as a fixed 5 ps step), and the trapezoidal rule with trtol 7, damping or a charge tolerance did not raise the step either.
