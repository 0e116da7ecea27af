# Flow bench CPU time

## What was seen

In the last clean-clone sign-off run the flow bench took 2999 s of CPU, against the 2400 s that Architecture, Verification gives it, and 22 minutes on two threads. Detailed routing took 1636 s of it. Its layout fault reran the whole flow, which added 25 to 30 minutes, so the fault ran at release only.

## Where the time went

The run `before` (`python3 benches/flow/run.py --dir /work/runs/flow/before` on commit 81898ad, layout) took 1457 s of CPU and 19.1 minutes, with other benches on the machine (load average 8 to 11 on 8 cores). flow/config.mk was edited while it ran, so its last three steps (fill cells, fill and the final report) already skipped the stage reports and wrote the slack and power through flow/final_slack.tcl. The bench then stopped for want of the old power report, and its figures below were read from its own reports. The layout itself was made with the settings of 81898ad.

| Step | CPU (s) |
|---|---|
| Synthesis | 23 |
| Floorplan, four steps | 40 |
| Placement, five steps | 109 |
| Clock tree | 33 |
| Global routing | 134, of it 101 in pin access |
| Detailed routing | 1082 |
| Fill cells, fill, GDS, final report | 40 |

Detailed routing spent 108 s in pin access, then 355, 328 and 88 s in its first three iterations, 14 and 3 s in two more, and 163 s in a last iteration on the three violations left. The first three iterations reroute every net of each region that holds a violation, and the first one left 824, spread over the whole core. The same iterations took 654 and 613 s in the earlier run described in "Logic layout flow", so the same work can cost about twice the CPU time on a busier machine.

Pin access worked through 3657 groups of abutting cells, once in global routing and again in detailed routing, because the flow's global routing step runs it and the detailed router does not reuse the result.

## Changes

| Change | Effect, in the runs below |
|---|---|
| One free site on each side of every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1) | Pin access takes each cell alone: 18 s instead of 101 s in global routing and 17 s instead of 108 s in detailed routing. The utilisation that the global placer counts rises from 29% to 37%. |
| The flow's own stage reports left out (SKIP_REPORT_METRICS = 1) | Slack and power come from flow/final_slack.tcl, and no row read the stage reports |
| The flow stops after global routing when a slack row is already missed by more than 50 ps | The layout fault's rerun ends before detailed routing (see below) |

The padding did not reduce the first iteration's violations (836 against 824, most of them M1 spacing and M2 end-of-line), so the three full iterations remain and cost about 290, 300 and 35 s.

Routing on M2 to M5 instead of M2 to M7 was tried, since global routing left M6 and M7 empty. The first two iterations took 317 and 306 s, as with seven layers, so the stock layers were kept. An earlier note found that neither a 36 µm nor a 40 µm core shortened detailed routing. Fewer iterations would leave violations, and two threads stay, because under CI the other benches hold the remaining cores.

## Runs

Each run is `python3 benches/flow/run.py --dir /work/runs/flow/RUN`, started from a copy of the checkout, two threads, with other benches on the machine. Figures are from the routed layout, extracted by the flow's RC rules, with the 5% derate.

| Run | Settings | route_violations | setup_slack_ns | hold_slack_ns | CPU (s) | Wall time (min) |
|---|---|---|---|---|---|---|
| before | 81898ad | 0 | 0.147 | 0.0257 | 1457 | 19.1 |
| pad1 | 7eab873 (padding, no stage reports) | 0 | 0.151 | 0.0267 | 890 | 9.4 |
| m5 | pad1 and routing on M2 to M5 | 0 | 0.148 | 0.0219 | 950 | 11.5 |
| final | 1127823 (pad1 and the stop after global routing) | 0 | 0.151 | 0.0267 | 954 | 10.1 |
| fault | 7eab873 with the HOLD_SLACK_MARGIN fault (since replaced) | not measured | not measured | −0.116 | 206 | 2.9 |
| fault2 | 4aa78e2 with tests/faults/flow_min_delay_sign.patch | not measured | not measured | −1.465 | 155 | 2.5 |
| early | 4aa78e2 (`signoff sim signoff/kerfrac.toml flow`) | 0 | 0.155 | 0.0270 | 815 | 9.1 |

The runs pad1 and final gave the same slacks to 0.1 ps, and their CPU differs by 7% with the load. The runs before and pad1 differ in the layout, so their figures moved within a few picoseconds. In final, the flow through global routing took about 190 s of CPU and detailed routing 705 s (22 s pin access, then iterations of 294, 329, 34 and 5 s). If CI's load doubles these figures, as it did before, the bench still stays below 2400 s.

## Layout fault

The first layout fault left HOLD_SLACK_MARGIN at −200 ps, so no hold miss was repaired and the EARLY flop kept one. After global routing its hold slack was −116.1 ps at the slow corner and −74.8 ps at the fast one, and the bench stopped there with hold_slack_ns = −0.116. `signoff sim signoff/kerfrac.toml flow` in a second patched copy judged the hold_slack row missed (−0.116 ns against at least 0) and the other two rows not measured, in 2 minutes 30 seconds. The whole flow under the same fault took 2836 s of CPU before the stop was added, so the fault runs in CI's `signoff run` rather than at release only.

Since REF's falling edge samples EARLY, that input has about 2 ns of hold and no endpoint misses hold before repair (the worst is +14.6 ps at clock tree synthesis in run early), so the fault would pass. The present fault, tests/faults/flow_min_delay_sign.patch, drops the sign of the EARLY sample path's hold bound (1500 ps instead of −1500 ps). In run fault2 (`python3 benches/flow/run.py --dir /work/runs/early/faultcopy/run` in a patched copy outside the checkout) clock tree synthesis found that path 1474 ps short, could not repair it, and the bench stopped after global routing with hold_slack_ns = −1.465 (−1.416 ns at the slow corner), after 155 s of CPU.

## Stopping after global routing

The flow repairs setup and hold for the last time in global routing, on parasitics estimated from the global routes. Only detailed routing and the final extraction change a slack after that. flow/grt_slack.tcl writes each corner's worst slack at the end of that step, and the bench stops when the worst setup or hold slack there is below −50 ps. It then prints the missed row's figure, which fails that row, and leaves the other rows unprinted. A run that does not stop goes on to the routed layout, so the stop can fail a design early but never pass one.

The guard is set well above the change that routing made in each run. For `before` the slack after global routing was written afterwards by sourcing flow/slack.tcl on its 5_1_grt.odb (`make open_grt`).

| Run | Check, corner | After global routing (ps) | Final (ps) | Change (ps) |
|---|---|---|---|---|
| before | setup, slow | 130.7 | 147.0 | +16.3 |
| before | hold, slow | 59.6 | 56.5 | −3.0 |
| before | setup, fast | 255.5 | 270.0 | +14.5 |
| before | hold, fast | 25.7 | 25.7 | 0.0 |
| pad1 | setup, slow | 129.1 | 150.5 | +21.4 |
| pad1 | hold, slow | 59.8 | 60.2 | +0.5 |
| pad1 | setup, fast | 257.5 | 274.7 | +17.2 |
| pad1 | hold, fast | 27.1 | 26.7 | −0.4 |
| m5 | setup, slow | 127.7 | 148.4 | +20.7 |
| m5 | hold, slow | 57.2 | 52.2 | −5.0 |
| m5 | setup, fast | 256.6 | 273.4 | +16.8 |
| m5 | hold, fast | 25.7 | 21.9 | −3.7 |
