# CI run time

## What is seen

CI must run `signoff run` whole within 75 minutes on 8 cores, and the revised plan asks for 50 minutes, with an aim of 30 minutes and 240 CPU-minutes. The landing CI of commit e94deeb took 5609 s (93 minutes), and the clean-clone run of 19d4bf3, which also held the two circuit faults, took about 118 minutes with other simulations on the machine for its first half hour.

## Cause

The run is bound by CPU. In the clean-clone run of 19d4bf3 the benches used about 650 CPU-minutes, so even with all 8 cores busy the run cannot end before about 80 minutes. The loop bench alone used 265 of them (5191, 3520 and 7215 s at tt, ss and ff), and its whole-loop transistor runs need a largest step of 2.5 ps or less on this kit (see "Loop bench: CPU time at tt"). In that run the benches started in the order of the specification's rows, read from their run folders' times, so the loop bench, whose first row is power, started only after the oscillator, model, spur, pump, converter and buffer benches, 19 to 26 minutes into the run. Its ff corner then ran for 73 minutes, alone on the machine for the last 20.

## Attempts

1. The cuts of the plan (Architecture, Verification): one staircase run a band, ring nodes from breakpoint-free sources, the ring and loop runs started from running states, the loop's runs side by side, the power run over two reference cycles, and the model's fits only over the bands in use. With them the landing CI took 5609 s without the divider bench and the circuit faults.
2. The two circuit faults and the layout fault kept out of CI's run, because their reruns of the model, pump and flow benches added 18 minutes and would add 25 to 30 more.
3. This revision leaves out the runs whose figures no row reads at that corner, and moves the circuit and layout faults to the release run (`release = true`, `make release`):
   - The power run is made where the power row is judged (tt). At ss and ff it took 820 and 1360 s, plus 90 and 159 s of preset, in the run of 19d4bf3.
   - The converter's all-code run is made where the INL row is judged (ss). At tt and ff the 4 GHz train with it took 1400 and 2186 s in that run.
   - The settling run was tried at a largest step of 8 ps at tt. The step collapsed, so it stays at 4 ps.
   - The divider bench joins CI's run, which adds 900 to 1500 s a corner.

   The clean-clone `.ci/run` of 23f3ff4, with nothing else on the machine, took about 92 minutes (07:58 to 09:29), with the benches at about 540 CPU-minutes. The loop bench at ff ended last, because its settling run's step collapsed at 4 and 2.5 ps and it ran again at 1.8 ps.

4. This revision makes the cuts of the revised plan (Architecture, Verification) bench by bench, each measured by hand at its worst corner before and after (see the notes of each bench):
   - The loop bench's settling run starts from the detector's rest state and takes short steps only in windows about its switching edges, with a 10 ps step between them, so it runs once at every corner ("Settling run: collapsing step at switching edges"). Its fits size each staircase from the frequency they expect, and targets in one band are refined in one run.
   - The whole-loop transistor and power runs start from the preset run's running state, with the ring already in its cycle, and their first try is at 1.8 ps. In the first clean-clone run of this revision (commit c957c9b, stopped after 48 minutes) the transistor run at ff collapsed at 2.5 ps after about 20 minutes and was being run again at 1.8 ps, as it had in a hand run of the merged bench at ff an hour before. The hand runs of the transistor run alone at 2.5 ps had passed at ff with a preset 20 µV away.
   - The divider bench starts its count runs with Gear at 2.5 ps, where trap collapsed after up to 505 s, counts the moduli 8 to 16 at 2.0 GHz and 8 to 31 at the top frequency, and sweeps the flop over a shorter window ("Divider bench: CPU time").
   - The oscillator, buffer and pump benches run at steps that complete at every corner without a collapsed first try, the oscillator bench takes its tops from each band's own run, and the buffer bench measures each seed over one cycle.
   - The model bench makes its noise and impulse-sensitivity runs only at ss, where the jitter row is judged, and its staircases run at 1.25 ps, where 2 ps collapsed at ff ("Model and spur benches: CPU time").
   - The flow pads each cell by one site, which cut pin access in routing from about 100 s to under 20 s, skips the stage reports that no row reads, and stops after global routing when a slack is already missed by more than 50 ps, so the layout fault's rerun takes about 3.5 minutes and runs in CI ("Flow bench CPU time").
   - The converter bench counts only the bands that the logic's band search visits. Its all-code run, and the spur bench's, stay at a 5 ps step, the largest that moves the INL by less than 0.05 LSB ("Converter bench: CPU time").

   The clean-clone `.ci/run` of commit c584f82, with nothing else on the machine, took 2191 s (36.5 minutes, 17:32 to 18:09) and ended SIGNOFF OPEN. The benches used about 200 CPU-minutes:

   | Bench | tt | ss | ff | Budget a corner |
   |---|---|---|---|---|
   | loop | 1827 | 1296 | 1677 | 2300 at tt, 1700 at ss and ff |
   | spur | 602 | 603 | 886 | 1500 |
   | dtc | 208 | 718 | 378 | 700 |
   | divider | 262 | 292 | 252 | 800 |
   | vco | 235 | 258 | 244 | 400 |
   | pfdcp | 196 | 194 | 190 | 400 |
   | buffer | 106 | 93 | 158 | 300 |
   | model | 126 | 145 | 176 | 500 |
   | flow | 809 once | | | 2400 once |
   | logic, accumulator, reset | 30 | | | 120 |

   The block benches had ended about 21 minutes into the run, while the flow and the loop bench ran on, and the loop bench's transistor run at ff ended last, about 34 minutes in. The logic and layout faults then took 131 s. No whole-loop or settling run collapsed. Collapsed first tries are left only at ff: ten in the converter bench (seven band runs and three trains), and the staircases and converter transfers that the loop, model and spur benches run (eight in all), each run again at a shorter step.

## Still open

The run meets the 75 and 50 minute limits with room, and every bench meets its budget but the converter bench at ss (718 s against 700, listed in signoff/pending as block_bench_cpu). The two circuit faults still run only at a release. Their reruns of the model and pump benches at three corners would add about 17 CPU-minutes, which the 50 minutes leave room for, but no clean-clone CI run has held them since the cuts. The aim of 30 minutes is not met, and on a 2-core machine the run would take about 100 minutes.
