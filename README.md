# kerfrac

kerfrac is a fractional-N clock generator for one tile of a many-tile accelerator. It multiplies a 250 MHz reference by N.F from 8.0 to 16.0, so the tile's clock runs from 2.0 to 4.0 GHz, and it is built on the ASAP7 predictive FinFET kit at 0.7 V ±5% from −40 to 125 °C. The analog blocks are hand-written SPICE subcircuits, the logic is synthesisable SystemVerilog, and the loop model is real-number SystemVerilog with a noise budget in Python.

The loop removes the accumulator's phase error in time, ahead of the detector, with a digital-to-time converter whose range comes from the oscillator itself. A three-phase generator retimes the divider's edge at 0, 0.5 and 1 oscillator period, and six pipelined interpolator stages halve that spacing to one 128th of a period. The converter's full scale is therefore one oscillator period at every frequency, corner and temperature, and the LMS gain trim only has to remove what is left.

```
 REF ──┬──────────────► PFD ──UP/DN──► CP ──► LF ──VCTRL──► VCO ──OP/ON──► D2S ──► CLKOUT (25 fF spine)
       │                 ▲   │          ▲ ICP      ▲ VSET    │ ▲ BAND
       │                 │   └► LOCKDET ─► PHASE_OK│ (HOLD)  │
       │   RESIDUE ──► DTC ◄── P0 P05 P1 ── PHASE3 ◄── DIVOUT ── DIVIDER ◄── VCO
       │                 │ FB               │ FBCLK (P1)        ▲ MOD[4:0]
       └──────► BBPD ◄───┘                  ▼                   │
                  └── EARLY ──────────► LOGIC: registers, sequencer, band search,
                                         lock detection, accumulator, LMS, scaler, RANGE table
```

## Results

The table comes from the clean-clone `.ci/run` of commit 87f07a9 (`signoff run signoff/kerfrac.toml`, every bench at tt, ss and ff), written by doc/results.py from that run's folder. Worst is the corner nearest the limit, and the margin is the distance to the limit as a share of the limit (in dB for spurs). The power row is measured at tt and the converter's INL at ss, where the specification judges them. Schematic figures are transistor-level simulations of the hand-written netlists with estimated wire loads. Model figures come from the real-number model and the noise budget, fitted to block simulations of the schematic at the same corner. RTL figures come from Icarus, and the flow's from the routed layout of the logic.

| Row | tt | ss | ff | Limit | Worst | Margin | Status |
|---|---|---|---|---|---|---|---|
| freq_low | 0.955 | 0.646 | 1.46 | 2 at most GHz | ff | 27% | pass |
| freq_high | 5.74 | 4.52 | 7.09 | 4 at least GHz | ss | 13% | pass |
| band_overlap | 20.9 | 13.2 | 26.3 | 3 at least % | ss | 340% | pass |
| bandwidth_low | 4.71 | 5.07 | 4.28 | 1.5 at least MHz | ff | 186% | pass |
| bandwidth_high | 6.57 | 7.11 | 6.13 | 12 at most MHz | ss | 41% | pass |
| phase_margin | 61.2 | 59.3 | 56 | 45 at least deg | ff | 25% | pass |
| jitter |  | 1.88 |  | 5 at most ps | ss | 62% | pass |
| frac_spur | -57.6 | -53.7 | -52.6 | -32 at most dBc | ff | 20.6 dB | pass |
| frac_spur_stretch | -57.6 | -53.7 | -52.6 | -38 at most dBc | ff | 14.6 dB | not in run, stretch |
| ref_spur | -99.2 | -89.3 | -92 | -33 at most dBc | ss | 56.3 dB | pass |
| dtc_inl |  | 0.364 |  | 1 at most LSB | ss | 64% | not in run, stretch |
| duty_low | 47.7 | 47.2 | 47.8 | 46 at least % | ss | 3% | pass |
| duty_high | 51.9 | 51.9 | 52.1 | 54 at most % | ff | 4% | pass |
| divider_count | 0 | 0 | 0 | 0 at most | ff | met | pass |
| retime_slack | 10.8 | 17.9 | 9.09 | 0 at least ps | ff | met | pass |
| dtc_gain | 0.7 | 0.366 | 0.736 | 10 at most % | ff | 93% | pass |
| dtc_code_step | 0 | 0 | 0 | 0 at most | ff | met | pass |
| settle | 0.856 | 1.25 | 0.716 | 4 at most us | ss | 69% | pass |
| power | 7.23 |  |  | 30 at most mW | tt | 76% | pass |
| lock_tt | 1.08 |  |  | 10 at most ps | tt | 89% | pass |
| lock | 1.08 | 1.04 | 0.805 | 10 at most ps | tt | 89% | pass |
| lock_count_tt | 0 |  |  | 0 at most | tt | met | pass |
| lock_count | 0 | 0 | 0 | 0 at most | ff | met | pass |
| lock_sign_tt | 0 |  |  | 0 at most | tt | met | pass |
| lock_sign | 0 | 0 | 0 | 0 at most | ff | met | pass |
| cancel_tt | 2.25 |  |  | 10 at most ps | tt | 77% | pass |
| cancel | 2.25 | 1.88 | 2.58 | 10 at most ps | ff | 74% | pass |
| model_agreement | 1.25 | 3.46 | 2.38 | 20 at most % | ss | 83% | pass |
| accumulator_steps | 0 |  |  | 0 at most | tt | met | pass |
| accumulator_carries | 0 |  |  | 0 at most | tt | met | pass |
| accumulator_wraps | 819 |  |  | 100 at least | tt | 719% | pass |
| logic_bench | 0 |  |  | 0 at most | tt | met | pass |
| calibration_failure | 1 |  |  | 1 at least | tt | 0% | pass |
| reset_unknowns | 0 |  |  | 0 at most | tt | met | pass |
| route_violations | 0 |  |  | 0 at most | tt | met | pass |
| setup_slack | 0.158 |  |  | 0 at least ns | tt | met | pass |
| hold_slack | 0.0263 |  |  | 0 at least ns | tt | met | pass |
| ring_start | 0 | 0 | 0 | 0 at most | ff | met | pass |
| ring_start_mismatch | 0 | 0 | 0 | 0 at most | ff | met | pass |
| dtc_top_band | 0 | 0 | 0 | 0 at most | ff | met | pass |
| ring_off | 0 | 0 | 0 | 0 at most | ff | met | pass |
| pump_offset | 1.54 | 2.62 | 0.867 | 1 at most ps | ss | -162% | fail |
| arbiter_offset | 0.0932 | 0.199 | 0.0992 | 0.2 at most ps | ss | 1% | pass |
| pump_match | 0.264 | 0.221 | 0.9 | -2 to 2 % | ff | 55% | pass |
| reset_pulse | 32.8 | 39.7 | 28.1 | 25 to 40 ps | ss | 1% | pass |
| detector_range | 3.5 | 3.5 | 3.5 | 3.4 at least ns | ff | 3% | pass |
| lock_window_on_time | 0 | 0 | 0 | 0 at most | ff | met | pass |
| lock_window_early | 0 | 0 | 0 | 0 at most | ff | met | pass |
| lock_window_late | 0 | 0 | 0 | 0 at most | ff | met | pass |
| pump_off | 54.8 | 104 | 26.1 | 200 at most nA | ss | 48% | pass |
| bias_supply | 0.477 | 0.617 | 0.374 | 3 at most % | ss | 79% | pass |
| bias_startup | 5.52e-05 | 0.00249 | 9.49e-07 | 0.1 at most % | ss | 98% | pass |
| retune_settle | 0.86 |  |  | 4 at most us | tt | 78% | pass |
| retune_from_count | 2.04 | 2.35 | 1.97 | 4 at most us | ss | 41% | pass |
| retune_window_up | 1.81 | 2.18 | 1.89 | 4 at most us | ss | 46% | pass |
| retune_window_down | 1.82 | 2.1 | 1.8 | 4 at most us | ss | 48% | pass |
| retune_window_twice | 1.52 | 2.05 | 1.75 | 4 at most us | ss | 49% | pass |
| retune_near_integer | 1.93 | 1.24 | 0.656 | 4 at most us | tt | 52% | pass |
| early_separation | 1.97e+03 | 1.95e+03 | 1.98e+03 | 200 at least ps | ss | 875% | pass |
| early_capture | 1.28e+03 | 1.14e+03 | 1.53e+03 | 700 at least ps | ss | 63% | pass |

The settling run of the loop bench has the oscillator, divider, phase3 and converter behavioural and fitted at the corner, with the detector, pump, filter, vset, bias, arbiter and lock sampler on transistors. The model runs the same case from the same fits, and model_agreement is the largest difference between the two phase-error records over the run, as a share of the 100 ps step. The transistor run is ten reference cycles of the whole loop on transistors (about 870 devices) at N = 15 + 2592/8192, started in lock from a running state with the pump enabled and settled, with the reference 20 ps late for five cycles and 20 ps early for the rest, so the phase error takes both signs, the modulus crosses 15 and 16 and the converter's codes span 0 to 127. MOD and the code reach the divider and converter 400 ps after FBCLK, the latest that the logic's constraints allow. Its sign figure takes each cycle's charge from the pump's output current. The power run is the whole loop on transistors in lock at N = 16. ICP comes from the logic's table in every run. The jitter is an estimate from impulse sensitivities (charge kicks in one ring transient) and device noise from .noise at bias points of the cycle, with a −150 dBc/Hz reference floor and 0.5 ps of converter jitter assumed. The fractional spur comes from the model at N = 12 + 2592/8192 with the converter's 128 delays measured in one stepped transient at that corner, after the logic's own LMS has trimmed GAIN from 2048 with the worst of 20 mismatch seeds' pump and arbiter offsets. The five retune rows of the model bench run the logic's RTL around the model fitted at each corner, with the logic's own keep decision: a 10% change up and one down from a START at the band's count, three changes that end inside the band's control window far from its count (up from high in the band's search range, down from low in it, and twice up from the count), and a change from 12 + 926/8192 to 11 + 64/8192 with the LMS running.

### Rows below 20% margin

The design aims at 20% (or 3 dB) of margin at the worst corner. These binding rows have less:

| Row | Worst | Reason |
|---|---|---|
| freq_high | 4.52 GHz at ss, 13% | The stronger latch that lets the ring start from equal outputs at ff (see the note "Ring start from equal outputs at ff") slowed every band by 7 to 19%. Band 15 still reaches 4.52 GHz at vdd − 0.2 V and 5.18 GHz at vdd. |
| duty_low, duty_high | 47.2% and 52.1%, 3 to 4% of the limit | The limit is a window of ±4 points around 50%, so the margin against it is 1.2 to 1.9 points over 20 seeds of mismatch. |
| reset_pulse | 39.7 ps at ss, 1% | The reset delay is an RC of the detector, and its spread with the corner fills the 25 to 40 ps window. Project row. |
| detector_range | 3.50 ns, 3% | With FB 3.5 ns late the pump can run for at most 3.5 ns, so this row cannot show more margin. Project row. |
| calibration_failure | 1 | A flag that the case must raise. |
| pump_offset | 2.62 ps at ss, missed | Three recorded attempts (the note "Pump mismatch under threshold mismatch"). See signoff/pending. Project row. |
| arbiter_offset | 0.199 ps at ss, 1% | The plan's 0.2 ps share of the 1 ps static offset. The deciding devices are split into single fins, and more fins slow the pins' edges about as much as they average (the note "Arbiter decision offset under mismatch"). Project row. |

Rows whose limit is zero (counts and slacks) are given as met or missed.

### Crossings and doubled wire loads

The shortest bench of each block (oscillator, pump and detector, buffer, divider, converter) also ran by hand at four crossings of the specification's ranges: ss at −40 °C, ff at 125 °C and 0.665 V, and ss and ff with the passives at the opposite extreme. doc/crossings.md gives every figure with its margin (`make crossings`). Every block works there. The pump bench finds no DC operating point at ss and −40 °C and stops before its detector and spur rows, and pump_offset is missed at two crossings as at tt and ss.

The converter and divider ran again with every wire load doubled, as the layout step of this kit asks (`make wires`, doc/wires.md). Every row held except the divider at ss, whose retime flop let its output bump by 15% of vdd at the clock edge. The flop's evaluate pair is now 4 fins wide, and the divider and converter benches passed at the normal load with it. The study has not yet been rerun whole with the changed flop.

![Settling from a 100 ps phase error at tt](doc/plots/lock.png)

![Oscillator bands](doc/plots/tuning.png)

![Closed-loop phase noise by source at ss](doc/plots/noise.png)

![Routed control logic](doc/plots/layout.png)

doc/plots/plots.py drew the tuning curves from the oscillator bench's logs of the clean-clone CI run of b8bb117, the phase noise from the model bench's phase_noise.csv at ss of that run, and the lock transient from the loop bench's settling run at tt of that run (schematic). The runs since gave the same figures for them (the preset cell's new levels do not enter these plots). doc/plots/layout.py drew the routed logic from the flow bench of the CI run of 87f07a9. The plots need matplotlib and, for the layout, the klayout module ($PYTHON_EXE).

## Bench CPU

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| loop | 1852 | 1234 | 1592 | 2300 at tt, 1700 at ss and ff |
| spur | 948 | 905 | 2221 | 1500 |
| dtc | 233 | 650 | 444 | 700 |
| divider | 253 | 291 | 243 | 800 |
| vco | 307 | 315 | 297 | 400 |
| pfdcp | 259 | 252 | 287 | 400 |
| buffer | 89 | 91 | 159 | 300 |
| model | 252 | 303 | 383 | 500 |
| flow | 839 |  |  | 2400 once |
| logic | 56 |  |  | 120 |
| accumulator, reset | under 1 |  |  | 120 |

CPU seconds of each bench from the same clean-clone `.ci/run` of commit 87f07a9, with nothing else on the machine. Eight benches ran side by side on 8 cores, the loop bench's whole-loop runs side by side within it, and the flow on two threads. The whole run took 3155 s (52.6 minutes), of which signoff's benches took 2618 s and the four faults (the logic, layout and two circuit faults, each planted in a copy and caught) 510 s after them, so it misses the 50 minutes that CI must hold. The run of 0c918ce took 2833 s with the same benches but for the model bench's three window changes (about 10 s a corner) and the pump bench's two added preset runs (about 9 s a corner), and every bench took 8 to 22% longer in this run than in that one, with no cause found in the benches. The budgets are the plan's. The spur bench at ff, the last bench to finish, is 721 s over its budget, and the run's length follows it. It stands in signoff/pending (block_bench_cpu). The note "CI run time" gives the cuts that brought the run down from 92 minutes.

## Running it

The machine needs the tools that this project does not install itself: `signoff` (the project's sign-off command), ngspice 45 with the OSDI BSIM-CMG model, Icarus Verilog 13, Verilator, Yosys, OpenROAD with the stock OpenROAD flow at `$FLOW_HOME`, and the ASAP7 kit under `$PDK_ROOT`. `signoff` is required: the project's benches are judged by it, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

Both commands below set up Python themselves. The first time, they install the packages in requirements.txt (numpy, scipy and pytest) into the interpreter that runs them and leave a stamp under build/setup/, so later runs go straight to work. This works as root and with an empty HOME. `make setup` does the installation alone. To use another interpreter, give it as PYTHON, for example `make test PYTHON=/opt/venv/bin/python`. The benches that signoff starts then run on that interpreter as well, because its folder is put first on PATH. A system Python that is marked as externally managed refuses the installation, so on such a machine make a virtual environment and pass its python this way. Every bench also imports numpy and scipy before its first simulation, so a missing package stops it within seconds.

Run the typical-corner loop (the main job):

```
make loop-tt
```

In the clean-clone run of commit 87f07a9 the loop bench took 1852 CPU-seconds at tt, about 31 CPU-minutes (1659 s in a hand run of the same bench with two other benches on the machine). Its fits run first, and its settling, transistor and power runs then go side by side, so its wall time is well under its CPU time on a machine with three free cores. It was not timed on its own.

Run the tests, which lint and build the RTL, run the pytest cases and run `signoff run signoff/kerfrac.toml` whole:

```
make test
```

In the clean-clone run of commit 87f07a9 the whole `.ci/run` took 52.6 minutes on 8 cores, over the 50 minutes that it must hold (see Bench CPU), nearly all of it in signoff. Lint, synthesis and the pytest cases take under a minute, and the installation took about 10 s on this machine.

`.ci/run` installs the Python packages in requirements.txt, checks for the tools above, prints signoff/pending and calls `make test`.

Four more targets run longer studies and checks, and their results are recorded in doc/. CI runs none of them.

| Target | What it runs | Record |
|---|---|---|
| `make release` | `signoff run --release`, the release bars with every fault | the section Release check below |
| `make wires` | converter and divider at 1 and 2 times the wire load, tt, ss and ff | doc/wires.md |
| `make crossings` | oscillator, pump, buffer, divider and converter benches at the four crossings | doc/crossings.md |
| `make planted` | one-line changes planted one at a time in a copy of the figure code, each against its tests (about 10 minutes) | the note "Planted changes in the figure code" |

## Release check

`make release` ran once on a clean clone of commit c584f82 (empty HOME, with the planted-change campaign on one core for its first 14 minutes) in 2921 s (49 minutes). Its verdict was SIGNOFF FAIL: the release bars allow no open item, and spec passed 45 of 48 items, with pump_offset, arbiter_offset and lock_sign missed as in CI's run. All four faults (the logic, layout and two circuit faults) were planted and caught, in 453 s. That run predates the changes up to commit 87f07a9 (the enabled pump in the transistor run, the ICP table, EARLY on REF's falling edge, the converter's replica reset, the bias, the LMS in the spur bench and its activity gate, and the band's count at the control window's edge at UPDATE), and `make release` has not been run on this revision.

## Layout

| Folder | Contents |
|---|---|
| analog/ | One subcircuit a file. Leaf cells are listed in the sign-off configuration, and decks include the parents. |
| flow/ | The logic's settings and constraints for the stock OpenROAD flow |
| rtl/ | Control logic: registers, sequencer, band search, lock detection, LMS, accumulator (dsm), code scaler and RANGE table, under the top kerfrac_logic |
| model/ | Real-number loop model, its fit and the loop and noise budget |
| benches/ | Command benches for sign-off, one folder each, with their decks |
| kerfrac/ | Bench plumbing and the measurement code, with tests in tests/ |
| tests/faults/ | Deliberate test bugs, applied by signoff to copies of the project |
| signoff/ | Sign-off configuration, the locked limits (a copy) and the pending list |
| doc/ | Design review, datasheet, design notes and plots |

## Open items

Every row, cell and fault of the specification that is not met or not built yet stands in signoff/pending with its reason, and CI prints that list. One row is missed: the static pump offset under mismatch at tt and ss, with three recorded attempts (the third met the row on the pump bench but is not in the design, because it raises the pump's noise). The pump bench's operating point at ss and −40 °C, the doubled-wire-load study with the changed retime flop, the oscillator bench's step accuracy, the pump's acquisition gain and the logic's power at its own activity are open project items.
