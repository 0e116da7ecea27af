# CI run time

## What is seen

CI must run `signoff run` whole within 75 minutes on 8 cores. The landing CI of commit e94deeb took 5609 s (93 minutes), and the clean-clone run of 19d4bf3, which also held the two circuit faults, took about 118 minutes with other simulations on the machine for its first half hour.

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

## Still open

Meeting 75 minutes needs about 450 CPU-minutes in all, so the loop bench's transistor runs, the spur bench's all-code run (1257 to 2067 s a corner) and the flow (3012 s) would each have to shrink by a large factor. The item stays in signoff/pending as ci_time.
