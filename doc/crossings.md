# Corner crossings

The three signoff corners pair slow transistors with a low supply, heat and large passives (ss), and fast transistors with a high supply, cold and small passives (ff). The specification's ranges also allow the crossings of these, where the temperature or the passives pull against the transistors. Before the corners count as closed, each block's shortest bench is run once at four crossings, by hand and outside CI. kerfrac/bench.py knows them as CROSSINGS, so every bench takes them through `--corner`.

| Crossing | Models | VDD | Temperature | rscale, cscale | What it tests |
|---|---|---|---|---|---|
| ss_cold | SS | 0.665 V | −40 °C | 1.2 | Slow transistors with the least leakage, and large passives |
| ff_hot | FF | 0.665 V | 125 °C | 0.8 | Fast transistors at low supply and heat, and small passives |
| ss_rc_low | SS | 0.665 V | 125 °C | 0.8 | The ss corner with small passives (more bias current, faster RC delays) |
| ff_rc_high | FF | 0.735 V | −40 °C | 1.2 | The ff corner with large passives (less bias current, slower RC delays) |

Nothing in a bench or a block is chosen from the corner's name, so the crossings run the same code as the signoff corners. The converter bench takes each frequency's band from band search on the ring at that crossing and its RANGE from the logic's table (rtl/range_table.sv, read through kerfrac/range_table.py), so the crossings also test the cells of that table that the signoff corners do not pick. The converter bench leaves out its all-code run at the crossings, because the INL row is judged at ss only.

## Runs

Every figure here comes from the schematic, simulated with estimated wire loads. The benches ran from a copy of the checkout taken at commit 32232f7e4407d413197da02beed27a7c0caf44c6, with uncommitted changes to benches/dtc/bench.py, benches/loop/bench.py, kerfrac/bench.py and tests/test_bench_plumbing.py that add the crossings and the all-code and power switches. The copy kept the runs apart from later edits.

```
rsync -a --exclude build ./ /work/runs/crossings/tree/
cd /work/runs/crossings/tree
python3 benches/vco/bench.py --corner C --dir /work/runs/crossings/vco_C
python3 benches/pfdcp/bench.py --corner C --dir /work/runs/crossings/pfdcp_C
python3 benches/buffer/bench.py --corner C --dir /work/runs/crossings/buffer_C
python3 benches/divider/bench.py --corner C --dir /work/runs/crossings/divider_C
python3 benches/dtc/bench.py --corner C --dir /work/runs/crossings/dtc_C
```

C is each of ss_cold, ff_hot, ss_rc_low and ff_rc_high, which gives 20 run folders. Each bench's printed output is kept in /work/runs/crossings/logs/BENCH_C.txt. At most three ngspice processes ran at a time, with one thread each. The tables of results, converter settings and CPU time are written by doc/crossings_tables.py from the benches' printed output (`python3 doc/crossings_tables.py --runs /work/runs/crossings`), and `make crossings` runs every bench into build/crossings and then writes them the same way.

## Results

The margin is the distance to the nearest limit as a share of that limit, or in dB for the spur. Rows whose limit is zero are given as met or missed. The first ten rows are the specification's, and the rest are the project's own rows in the signoff configuration.

<!-- results -->
| Row | Limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| freq_low | at most 2 GHz | 0.684, 66%, pass | 1.28, 36%, pass | 0.865, 57%, pass | 1.13, 44%, pass |
| freq_high | at least 4 GHz | 5.12, 28%, pass | 5.53, 38%, pass | 4.52, 13%, pass | 7.09, 77%, pass |
| band_overlap | at least 3 % | 19.6, 555%, pass | 15.6, 419%, pass | 16, 432%, pass | 24.2, 708%, pass |
| ref_spur | at most -33 dBc | run stopped | -102.4, 69.4 dB, pass | -86, 53.0 dB, pass | -82.4, 49.4 dB, pass |
| duty_low | at least 46 % | 47.3, 3%, pass | 47.5, 3%, pass | 47.6, 4%, pass | 47.7, 4%, pass |
| duty_high | at most 54 % | 52.3, 3%, pass | 52.1, 4%, pass | 52, 4%, pass | 52.4, 3%, pass |
| divider_count | at most 0 | 0, met | 0, met | 0, met | 0, met |
| retime_slack | at least 0 ps | 13.5, met | 8.33, met | 12.2, met | 8.31, met |
| dtc_gain | at most 10 % | 0.614, 94%, pass | 0.568, 94%, pass | 0.466, 95%, pass | 0.687, 93%, pass |
| dtc_code_step | at most 0 | 0, met | 0, met | 0, met | 0, met |
| ring_start | at most 0 | 0, met | 0, met | 0, met | 0, met |
| ring_off | at most 0 | 0, met | 0, met | 0, met | 0, met |
| pump_offset | at most 1 ps | run stopped | 2.8, -180%, fail | 2.51, -151%, fail | 0.765, 24%, pass |
| pump_match | -2 to 2 % | (0.138), run stopped | 0.557, 72%, pass | -1.94, 3%, pass | 0.956, 52%, pass |
| reset_pulse | 25 to 40 ps | run stopped | 30.2, 21%, pass | 33.1, 17%, pass | 35.7, 11%, pass |
| detector_range | at least 3.4 ns | run stopped | 3.5, 3%, pass | 3.5, 3%, pass | 3.5, 3%, pass |
| lock_window_on_time | at most 0 | run stopped | 0, met | 0, met | 0, met |
| lock_window_early | at most 0 | run stopped | 0, met | 0, met | 0, met |
| lock_window_late | at most 0 | run stopped | 0, met | 0, met | 0, met |
| pump_off | at most 200 nA | (20.5), run stopped | 97.6, 51%, pass | 75.1, 62%, pass | 34.5, 83%, pass |
<!-- end results -->

pump_match and pump_off at ss_cold, in parentheses, were printed before the pump bench stopped, so they are not figures of a complete run. The arbiter's worst offset over the seeds was printed by these runs as seed_arbiter_ps, before the row arbiter_offset (its absolute value, at most 0.2 ps) was added: −0.389 ps at ff_hot, −0.305 ps at ss_rc_low and −0.146 ps at ff_rc_high, so the row would be missed at the first two, as it is at tt and ss. The pump bench stopped before the arbiter at ss_cold.

## Failures

| Crossing | Bench or row | What happened | Note |
|---|---|---|---|
| ss_cold | pump bench | No DC operating point in the detector run, so the bench stopped before reset_pulse, detector_range, the lock window rows, ref_spur and pump_offset. With the detector and lock runs started by `uic` in a copy of the bench, every detector row is met and ref_spur is −56.8 dBc (with the pump's bias still settling from the zero start), but the seeded pump run of seed 7 fails in the same way. | "Pump bench operating point at the cold slow crossing" |
| ff_hot, ss_rc_low | pump_offset | 2.80 ps and 2.51 ps against 1 ps, worst at the top of the control window. This is the miss already listed for tt and ss. | "Pump offset at the low-supply crossings" |

No block stopped working at a crossing. The ring starts and stops, the divider counts every modulus from 8 to 31 at 2.0 GHz and at the top band, and the converter passes every edge with its span well inside the row.

## Converter range at the crossings

Band search at each crossing picked these bands, and the table gave these RANGE settings:

<!-- converter -->
| Crossing | 2.0 GHz | 3.0 GHz | 4.0 GHz | Latency at 2 GHz | Least width at 4 GHz | Two periods over least width, worst |
|---|---|---|---|---|---|---|
| ss_cold | band 10, RANGE 0 | band 13, RANGE 0 | band 15, RANGE 0 | 776 ps | 315 ps | 1.59 |
| ff_hot | band 5, RANGE 3 | band 11, RANGE 1 | band 13, RANGE 1 | 639 ps | 221 ps | 2.26 |
| ss_rc_low | band 10, RANGE 0 | band 13, RANGE 0 | band 15, RANGE 0 | 662 ps | 267 ps | 1.87 |
| ff_rc_high | band 5, RANGE 3 | band 10, RANGE 1 | band 12, RANGE 1 | 651 ps | 230 ps | 2.17 |
<!-- end converter -->

The converter's entry in "kerfrac architecture", section "Blocks", asks for a latency below 1.2 ns at 2 GHz and for two periods at least 1.3 times the least input width at 4.0 GHz. Both hold at every crossing.

Over the whole range from 2.0 to 4.0 GHz, the oscillator bench's band curves give the band that band search picks for each N, and the same curves at tt, ss and ff show which cells the signoff corners pick. At ss_cold and ss_rc_low band search picks the ss corner's cells, two fill cells (band 10 at N = 8 and band 11 at N = 9, both RANGE 0 as at ss) and one tt cell (band 12 at N = 11, RANGE 1). At ff_hot and ff_rc_high it picks mostly fill cells, which hold RANGE 3 at N = 8 and 9, 2 at N = 10 and 11, and 1 above. With them come tt cells at ff_hot (RANGE 1 or 0, from N = 10 up) and ff cells at ff_rc_high (N = 14 to 16). The converter bench runs three cells at each crossing, and two more were run with one train each (/work/runs/crossings/acq_check.py, the bench's stepped codes 2.4 ns apart rounded up to whole periods):

| Crossing | Cell | Clock | Step errors | Span error | Latency | Two periods over least width | CPU |
|---|---|---|---|---|---|---|---|
| ss_cold | band 12, N = 11, RANGE 1 (a tt cell) | 2.773 GHz | 0 | +0.46% | 936 ps | 1.71 | 168 s |
| ff_hot | band 10, N = 10, RANGE 1 (a tt cell, where ff takes 2) | 2.716 GHz | 0 | +0.44% | 499 ps | 2.94 | 158 s |

The first is the largest bank that ss_cold picks, and the second the lowest frequency at which ff_hot picks RANGE 1. They were run with `python3 /work/runs/crossings/acq_check.py --corner C --freq F --band B --n N --spacing 2.4e-9 --title cell`, into /work/runs/crossings/dtc_cell_ss_cold_b12_n11 and dtc_cell_ff_hot_b10_n10. The other fill cells rest on the table's rule and were not simulated.

## Shortest acquisition period

The converter bench drives its trains 2.4 ns apart, rounded up to whole periods, as the shortest FBCLK period that acquisition can make. At ss_cold the oscillator bench gives 2.363 ns (2.373 GHz in band 12, N = 9, band 12 at 3.809 GHz with VCTRL at vdd), which is shorter. One extra train at ss_cold (band 12, N = 9, RANGE 0, a 3.809 GHz clock and the bench's stepped codes with 9 periods between pulses) passed every edge with 0 step errors and a span error of 0.25%. It was run from the same copy with `python3 /work/runs/crossings/acq_check.py --corner ss_cold --dir /work/runs/crossings/dtc_acq_ss_cold --freq 3.809e9 --band 12 --n 9`, which builds that train from the functions of benches/dtc/bench.py (152 s of CPU). The bench's bound is therefore now 2.3 ns, so that its own runs cover this case. At 2.0 and 4.0 GHz that still rounds up to the same whole periods, and at 3.0 GHz it gives 7 periods instead of 8; the converter bench passed at ss with it (0 step errors, clean-clone CI run of 23f3ff4).

| Crossing | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| Acquisition period | 2.363 ns | 2.642 ns | 2.499 ns | 2.469 ns |
| Band 15 with VCTRL at vdd | 6.12 GHz | 6.23 GHz | 5.18 GHz | 8.00 GHz |

## Rows close to their limits

These rows hold at every crossing that ran, but with less than 20% of margin:

| Row | Worst crossing | Reason |
|---|---|---|
| freq_high | 4.52 GHz at ss_rc_low, 13% | Band 15 has every band capacitor open, so cscale hardly moves it, and ss_rc_low gives the same figure as ss. |
| duty_low, duty_high | 47.3% at ss_cold and 52.4% at ff_rc_high, 3% | The same ±4 point window as at the signoff corners, with about the same spread over 20 seeds. |
| pump_match | −1.94% at ss_rc_low, 3% | The smaller bias resistor raises the unit current to 2.46 µA, and at VCTRL = 0.2 V the sink is left with 0.131 V, so the replica loop leaves the dump node 11.6 mV below VCTRL. |
| reset_pulse | 35.7 ps at ff_rc_high, 11% | The reset delay is a resistor into a gate, and the resistor is at 1.2. The copy of the bench run with `uic` gave 36.7 ps at ss_cold. |
| detector_range | 3.50 ns, 3% | With FB 3.5 ns late the pump can run for at most 3.5 ns. |

## CPU time

CPU seconds of ngspice as each bench printed it, with other simulations on the machine. Most runs fall within the spread of the same benches at the signoff corners. The exceptions are the divider at ff_hot, whose 2.0 GHz count run collapsed its trapezoidal step after 559 s and was run again with Gear at 2.5 ps, and every bench at ff_rc_high, where many ring runs were repeated at a 1 ps step or with Gear, as at ff.

<!-- cpu -->
| Bench | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| vco | 518 | 378 | 464 | 812 |
| pfdcp | stopped | 395 | 406 | 574 |
| buffer | 337 | 321 | 319 | 663 |
| divider | 853 | 1882 | 900 | 1464 |
| dtc | 689 | 598 | 448 | 982 |
<!-- end cpu -->
