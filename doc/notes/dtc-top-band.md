# Converter at the top band

The converter empties all 18 ramps with one reset pulse once a pulse has left the last stage, and it loads the next code at the start of that pulse. The reset and the code clock now come from a replica of the slowest path through the six stages, so they follow the last unit's firing at every corner, crossing and RANGE, and they come every cycle whether or not a pulse got through. This note covers the reset as it was, why it failed at the top band, and the replica that replaced it.

## What was seen

At ss in band 15 with VCTRL at vdd (5.18 GHz), RANGE 0, with codes 0, 0, 4, 8, 16 and 127 through phase3 at the acquisition spacing, FB rose once, for the pulse that loads the first code, and stayed high (schematic, hand run of the converter's deck from commit ad3660e, run folder /work/runs/dtc2/p_old_ss). The code clock rose 1028 to 1043 ps after each P0, but do_reset never rose after power-up, so every ramp stayed charged and every later pulse was lost. At 4.52 GHz the same deck passed every edge.

## Cause

The code clock was P1's trailing edge through four 1-fin inverters on 5 fF, and the reset was a NOR pulse generator on the code clock's rising edge. The code clock is low while P1 is high, which is two periods, and the delay line shrank that to 274 to 282 ps at 5.18 GHz. The generator's own two inverters on 5 fF could not recover in that time, so it made no pulse.

The fixed delay D from P1's fall to the code clock also had to cover the latency. P1 falls 3T after P0, and stage 6's last unit fires about L + T after P0 at code 127, so the code clock comes after it only while 2T + D > L. That held by about 4 ps at 5.18 GHz and failed by about 10 ps at ss and −40 °C (6.12 GHz, L = 776 ps).

## Fix

The delay line and the pulse generator are replaced by a replica of the path that carries P1 at code 127 (analog/dtc.sp).

| Part | What it does |
|---|---|
| Replica input | P1 through two inverters, the first the 1-fin code clock input that p0_b and p05_b carry as dummies |
| First replica unit | A copy of stage 1's late unit, with the gate load of a late output's mux pair and the next stage's extra unit |
| Second replica unit | A unit with 1.24 times stage 1's bank and 860 fins of gate on its ramp, which stand for the device capacitance of stages 2 to 6 |
| Code clock | A NOR, high once the replica has fired and P1 is low |
| Reset | High from the code clock's rise until two 1-fin inverters on 3 fF after its fall |

Both replica units reset with the converter's own units. Once do_reset has emptied the replica the code clock falls, so the reset pulse is the time to empty the replica plus a fixed hold. No input's low time sets it. The replica's bank follows RANGE, so the pulse widens with the bank it has to empty: at ss and 4 GHz it is 192, 252 and 278 ps at RANGE 0, 2 and 3, and stage 1's ramp is below 5 mV 81 to 87 ps before it ends (hand runs, /work/runs/dtc2/n_ss4, n_ss4_r2 and n_ss4_r3, the last at 3 GHz). A pulse that is lost still starts the replica through P1, so the code is loaded and the ramps are emptied on every cycle.

The replica switches the same bank with RANGE, so it tracks the ramps at the RANGE in use. A single unit with the whole bank of stages 2 to 6 did not track across corners, because those stages carry device capacitance that cscale does not move: a unit with twice stage 1's bank fired 2% after the late path at ss and −40 °C but 11% before it at ff with RANGE 0. A copy of all six units tracked within 2% at both, but it added 96 devices and 28% to the CPU of every converter run. The gate load on the second unit gives the mix of bank and device capacitance of the later stages. The table below gives the tracking of the design as built, from single trains of the codes above in the replica-limited range, where P1 falls before stage 6's last unit fires (hand runs of the converter's deck, schematic, run folders /work/runs/dtc2/q_C and q1_C for the tracking, and m_C and n_ff7_r1 for the margin). The margin is the time from the last firing of any stage 6 unit to do_reset's rise through vdd/2, worst over the train. The ss_cold row comes from the converter bench at that crossing (below).

| Corner | Clock | RANGE | Replica over the late path, from P1's rise | Reset margin |
|---|---|---|---|---|
| ss_cold | 6.12 GHz | 0 | 1.057 | 107.7 ps |
| ss_rc_low | 6.0 GHz | 0 | 1.080 | 117.7 ps |
| tt | 6.5 GHz | 0 | 1.074 | 87.4 ps |
| ff | 7.0 GHz | 1 | 1.100 | 70.9 ps |
| ff_hot | 7.0 GHz | 1 | 1.073 | 81.0 ps |
| ff_rc_high | 7.0 GHz | 1 | 1.070 | 72.8 ps |

These clocks lie at or above each corner's top band. The replica's delay counts from P1's rise, and the reset waits for the later of the replica and P1's fall, so at any slower clock the margin is at least the one above. The top band of every corner and crossing takes RANGE 0 on the slow side and RANGE 1 on the fast side, which are the settings above. In terms of the review's condition, D ≥ L − 2T + 50 ps holds with at least 20 ps to spare.

A first build also had two 1-fin inverters on 1 fF between the replica and the code clock, for 26 ps (ff) to 69 ps (ss) more margin. They made the reset end 1.50 ns after P0 at 4 GHz and ss (/work/runs/dtc2/c_r2_ss4), too late for the all-code run's 6 periods, and were taken out (see the note "Converter bench: CPU time").

At 4 GHz and ss the reset now starts 1.17 ns after P0 and ends at 1.36 ns (1.33 and 1.65 ns before), so the all-code run fits 6 periods a code instead of 7.

## Checks

The converter bench has a case at each corner's top band with VCTRL at vdd. The top band is the band that band search picks for 4.0 GHz, and its frequency comes from one run of the ring in that band with VCTRL at vdd (two periods of settling and 1.3 of measurement). RANGE comes from the table for that band and N = 16. Codes 0, 0, 4, 8, 16 and 127 run through phase3 3T + 0.95 ns apart, rounded up to whole periods, which is shorter than the acquisition spacing and so covers it. The figure is the number of those six edges that are missing, doubled or runts (top_band_edges_lost, project row dtc_top_band, at most 0). The bench also prints the least reset margin over the train (top_band_reset_margin_ps), which no row judges.

## Runs

The converter bench ran with the replica as built at tt, ss and ff through `signoff sim signoff/kerfrac.toml dtc --corner C` (commit 7d97253, schematic, run logs in /work/runs/dtc2/logs), and by hand at ss and −40 °C (`python3 benches/dtc/bench.py --corner ss_cold --dir /work/runs/dtc2/dtc_ss_cold2`). The figures before come from the clean-clone CI run of c584f82, and for ss_cold from the crossing runs in "Corner crossings". Every row of the bench holds at every corner run.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | ss_cold before | ss_cold after |
|---|---|---|---|---|---|---|---|---|
| gain_error_pct | 0.711 | 0.699 | 0.372 | 0.366 | 0.725 | 0.736 | 0.614 | 0.625 |
| step_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latency_2g_ps | 734.9 | 734.6 | 881.9 | 880.9 | 478.6 | 478.7 | 776 | 776.3 |
| least_width_ps | 227.8 | 227.7 | 350.2 | 349.9 | 181.4 | 181.2 | 315 | 314.6 |
| inl_lsb | | | 0.372 | 0.362 | | | | |
| Top band with VCTRL at vdd | | band 14, 5.742 GHz, RANGE 0 | | band 15, 5.179 GHz, RANGE 0 | | band 12, 5.879 GHz, RANGE 1 | | band 15, 6.118 GHz, RANGE 0 |
| top_band_edges_lost | | 0 | 6 (hand run) | 0 | | 0 | | 0 |
| top_band_reset_margin_ps | | 87.3 | | 113.6 | | 71.1 | | 107.7 |
| cpu_s | 208 | 198 | 718 | 560 | 378 | 380 | | 215 |

CPU seconds before come from CI's run and after from this machine under other load, so they compare only roughly; the note "Converter bench: CPU time" compares the bench at ss before and after at the same load. FB stayed below 20% of vdd before the first input edge in every run (off state). The spur, model and loop benches, which also run the converter, have not run with the replica.
