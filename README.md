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

Every figure below comes from the benches of this revision as `signoff run signoff/kerfrac.toml` runs them at tt, ss and ff (see "Bench CPU" for the run). Figures marked schematic are transistor-level simulations of the hand-written netlists with estimated wire loads. Model figures come from the real-number model and the noise budget, fitted to block simulations of the schematic at the same corner. RTL figures come from Icarus.

RESULTS_TABLE

The settling run of the loop bench has the oscillator, divider, phase3 and converter behavioural and fitted at the corner, with the detector, pump, filter, vset, bias, arbiter and lock sampler on transistors. The transistor run is ten reference cycles of the whole loop on transistors (about 870 devices) at N = 15 + 2592/8192, started in lock with the reference 20 ps late, so the modulus crosses 15 and 16 and the converter's codes span 0 to 127. The power run is the whole loop on transistors in lock at N = 16. The jitter is an estimate from impulse sensitivities (charge kicks in one ring transient) and device noise from .noise at bias points of the cycle, with a −150 dBc/Hz reference floor and 0.5 ps of converter jitter assumed.

The stretch row dtc_inl is not printed in CI because its all-code run is too long. A hand run of the converter bench at ss and 4 GHz, from two 64-code transients, gave 0.31 LSB (schematic). The stretch row frac_spur_stretch waits for the spur bench.

![Settling from a 100 ps phase error at tt](doc/plots/lock.png)

![Oscillator bands](doc/plots/tuning.png)

The plots are written by doc/plots/plots.py from runs of the first loop (schematic), and have not been redrawn for this revision.

## Bench CPU

CPU_TABLE

## Running it

The machine needs the tools that this project does not install itself: `signoff` (the project's sign-off command), ngspice 45 with the OSDI BSIM-CMG model, Icarus Verilog 13, Verilator, Yosys, and the ASAP7 kit under `$PDK_ROOT`. `signoff` is required: the project's benches are judged by it, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

Run the typical-corner loop (the main job, about 50 minutes of CPU and 40 of wall time):

```
make loop-tt
```

Run the tests, which lint and build the RTL, run the pytest cases and run `signoff run signoff/kerfrac.toml` whole:

```
make test
```

`.ci/run` installs the Python packages in requirements.txt, prints signoff/pending and calls `make test`.

## Layout

| Folder | Contents |
|---|---|
| analog/ | One subcircuit a file. Leaf cells are listed in the sign-off configuration, and decks include the parents. |
| rtl/ | Control logic: registers, sequencer, band search, lock detection, LMS, accumulator (dsm), code scaler and RANGE table, under the top kerfrac_logic |
| model/ | Real-number loop model, its fit and the loop and noise budget |
| benches/ | Command benches for sign-off, one folder each, with their decks |
| kerfrac/ | Bench plumbing and the measurement code, with tests in tests/ |
| tests/faults/ | Deliberate test bugs, applied by signoff to copies of the project |
| signoff/ | Sign-off configuration, the locked limits (a copy) and the pending list |
| doc/ | Design review, datasheet, design notes and plots |

## Open items

Every row, cell and fault of the specification that is not met or not built yet stands in signoff/pending with its reason, and CI prints that list. The main ones are the static pump offset under mismatch at tt and ss, the ring's start from equal outputs at ff, the spur bench, the model's comparison with the loop, the logic's flow, the crossing and doubled-wire-load runs, and the CPU time of several benches.
