# kerfrac

kerfrac is a fractional-N clock generator for one tile of a many-tile accelerator. It multiplies a 250 MHz reference by N.F from 8.0 to 16.0, so the tile's clock runs from 2.0 to 4.0 GHz, and it is built on the ASAP7 predictive FinFET kit at 0.7 V ±5% from −40 to 125 °C. The analog blocks are hand-written SPICE subcircuits and the logic is synthesisable SystemVerilog.

The loop removes the accumulator's phase error in time, ahead of the detector, with a digital-to-time converter whose range comes from the oscillator itself. A three-phase generator retimes the divider's edge at 0, 0.5 and 1 oscillator period, and six pipelined interpolator stages halve that spacing to one 128th of a period. The converter's full scale is therefore one oscillator period at every frequency, corner and temperature, and the gain trim only has to remove what is left.

```
 REF ──┬──────────────► PFD ──UP/DN──► CP ──► LF ──VCTRL──► VCO ──OP/ON──► D2S ──► CLKOUT (25 fF spine)
       │                 ▲   │          ▲ ICP      ▲ VSET    │ ▲ BAND
       │                 │   └► LOCKDET ─► PHASE_OK│ (HOLD)  │
       │   RESIDUE ──► DTC ◄── P0 P05 P1 ── PHASE3 ◄── DIVOUT ── DIVIDER ◄── VCO
       │                 │ FB               │ FBCLK (P1)        ▲ MOD[4:0]
       └──────► BBPD ◄───┘                  ▼                   │
                  └── EARLY ──────────► LOGIC: accumulator, scaler
```

## Results

The loop is closed on transistors at the typical corner. The figures below come from the loop bench (benches/loop/bench.py) at tt. The settling run uses a behavioural oscillator, divider, phase3 and converter fitted at the corner, with the detector, pump, filter, vset, bias, arbiter and lock sampler on transistors. The transistor and power runs are the whole loop on transistors (about 870 devices), with the accumulator and scaler synthesised to XSPICE gates.

| Row | Figure | tt | Limit | Margin | Run |
|---|---|---|---|---|---|
| lock_tt | RMS phase error over the last 32 cycles (ps) | 1.42 | 10 at most | 86% | settling run |
| lock_count_tt | Cycles whose count differs from the modulus | 0 | 0 | | transistor run |
| lock_sign_tt | Cycles whose pump charge has the wrong sign | 0 | 0 | | transistor run |
| cancel_tt | RMS change of the phase error from cycle to cycle (ps) | 3.20 | 10 at most | 68% | transistor run |
| power | Supply power at 4.0 GHz (mW) | 7.06 | 30 at most | 76% | power run |

These figures come from the clean-clone `.ci/run` of this revision (`signoff run signoff/kerfrac.toml`, loop bench at tt), and an earlier `signoff sim signoff/kerfrac.toml loop --corner tt` gave the same figures. Every figure here is from the schematic. In the transistor run the reference starts 20 ps late, and the detector's phase error goes from −26.6 to −6.7 ps over the ten cycles as the loop pulls it in, while the converter removes the accumulator's steps (about 117 ps from cycle to cycle without it). The preset VCTRL of the transistor and power runs comes from the whole deck itself at the run's own time step, because Gear at the 2.5 ps step that these runs need makes the ring 0.4% fast (doc/notes, "Transistor run: phase drift from the oscillator preset").

The same run gives 1.68 ps at ss and 0.75 ps at ff from the settling run. At ff the transistor run (retried at a 1.8 ps step after its step collapsed at 2.5 ps) counts right, pumps with the right sign in every cycle and gives 2.14 ps from cycle to cycle. At ss the whole-loop transistor run gets no reference edge, because the converter stops passing edges there, so the bench ends in error at ss and the every-corner rows stay pending.

The loop bench's CPU in that run is given below. The three runs go side by side, so the bench's wall time at a corner is the fits plus the longest run. The CPU at tt is over the plan's aim of 30 minutes, and it stays listed as loop_bench_cpu with three recorded attempts in doc/notes ("Loop bench: CPU time at tt").

| Bench | Corner | CPU (s) | Parts (s) |
|---|---|---|---|
| loop | tt | 2873 | transistor run 1170 and its preset 84, power run 642 and its preset 86, settling run 421, fits and operating points the rest |
| loop | ss | 1735 | ends in error after the transistor run (792) |
| loop | ff | 4083 | transistor run 1492 at a 1.8 ps step after a collapsed 2.5 ps attempt, settling run 567 |
| accumulator | none | 0.2 (printed by the bench since this run; in a bench run by hand) | |

The whole `.ci/run` took about 65 minutes on 8 cores.

The accumulator bench (benches/accumulator, RTL in Icarus, fraction 3277/8192, 2048 cycles) gives 0 step errors, 0 carry errors and 819 wraps.

The block benches are built and their recorded figures are in the datasheet (doc/datasheet.md). They are not in the sign-off configuration yet, because together with the loop bench they would take CI past its time, so their rows stand in signoff/pending. The model, the noise budget, the control logic and its flow are not built yet.

![Settling from a 100 ps phase error at tt](doc/plots/lock.png)

![Oscillator bands](doc/plots/tuning.png)

The plots are written by doc/plots/plots.py: the settling plot from the settling run of the loop bench at tt, and the band plot from benches/vco runs at tt, ss and ff (schematic).

## Running it

The machine needs the tools that this project does not install itself: `signoff` (the project's sign-off command), ngspice 45 with the OSDI BSIM-CMG model, Icarus Verilog 13 and Verilator, and the ASAP7 kit under `$PDK_ROOT`. `signoff` is required: the project's benches are judged by it, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

Run the typical-corner loop (the main job, about 50 minutes of CPU and 40 of wall time):

```
make loop-tt
```

Run the tests, which build the RTL, run the pytest cases and run `signoff run signoff/kerfrac.toml` whole:

```
make test
```

`.ci/run` installs the Python packages in requirements.txt, prints signoff/pending and calls `make test`.

## Layout

| Folder | Contents |
|---|---|
| analog/ | One subcircuit a file. Leaf cells are listed in the sign-off configuration, and decks include the parents. |
| rtl/ | Accumulator (dsm) and code scaler (scaler) |
| benches/ | Command benches for sign-off, one folder each |
| kerfrac/ | Bench plumbing and the measurement code, with tests in tests/ |
| signoff/ | Sign-off configuration, the locked limits (a copy) and the pending list |
| doc/ | Design review, datasheet and design notes |

## Open items

Every row, cell and fault of the specification that is not met or not built yet stands in signoff/pending with its reason, and CI prints that list.
