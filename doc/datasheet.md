# kerfrac datasheet

kerfrac multiplies a 250 MHz reference by N.F, from 8.0 to 16.0, and drives the tile's clock spine from 2.0 to 4.0 GHz. A first-order 13-bit accumulator toggles the divider between N and N+1, and a digital-to-time converter delays each divider edge by the accumulator's residue. Because the converter's delay comes from the oscillator's own period (a three-phase generator at 0, 0.5 and 1 period, then six interpolator stages down to a step of T/128), its full scale tracks frequency, corner and temperature, and only a small gain trim is left to the logic.

This revision is a schematic on ASAP7 predictive models at 0.7 V ±5%, from −40 to 125 °C. Every figure below says which run made it and whether it comes from the schematic or from a behavioural stand-in. No layout has been drawn, and the real-number model and the control logic around the loop are not built yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| REF | in | 250 MHz reference |
| CLKOUT | out | Output clock onto the tile's spine (25 fF) |
| VDD, VSS | supply | 0.7 V ±5% |

The register port, status outputs and reset described in the architecture come with the control logic. In this revision you set the band, pump current, interpolator range and gain word directly, and the accumulator (rtl/dsm.sv) and code scaler (rtl/scaler.sv) run on the feedback clock.

| Internal signal | Width | Meaning |
|---|---|---|
| BAND | 4 | Oscillator band, 15 is the fastest |
| ICP | 4 | Pump current, 2.5 µA × (ICP + 1) |
| RANGE | 2 | Interpolator capacitor bank, from the band and corner |
| GAIN | 12 | Converter gain word, 2048 nominal |
| MOD | 5 | Modulus N + carry, 8 to 31 |
| RESIDUE | 7 | Scaled residue, the converter's code |

## Loop results

The loop bench (benches/loop/bench.py, `signoff sim signoff/kerfrac.toml loop --corner tt`) fits the blocks at the corner and then makes three runs. The settling run has the oscillator, divider, phase3 and converter behavioural and fitted at the corner, with the detector, pump, filter, vset, bias, arbiter and lock sampler on transistors, and starts from a 100 ps phase error at N = 12 + 2592/8192. The transistor run is the whole loop on transistors for ten reference cycles at N = 15 + 2592/8192, started in lock with the reference 20 ps late. The power run is the whole loop on transistors in lock at N = 16.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| RMS phase error, last 32 of 125 cycles (ps) | 1.42 | 1.68 | 0.75 | 10 at most | settling run |
| Cycles whose count differs from the modulus | 0 | not measured | 0 | 0 | transistor run |
| Cycles whose pump charge has the wrong sign | 0 | not measured | 0 | 0 | transistor run |
| RMS change of the phase error from cycle to cycle (ps) | 3.20 | not measured | 2.14 | 10 at most | transistor run |
| Supply power at 4.0 GHz (mW) | 7.06 | | | 30 at most | power run |

The figures come from the clean-clone `.ci/run` of this revision. At ss the transistor run gets no reference edge, because the converter stops passing edges there, so no transistor figures exist at ss. The ff transistor run was retried at a 1.8 ps largest step after its step collapsed at 2.5 ps. All figures are from the schematic.

## Block results

These figures come from each block's own bench, run by hand at each corner on the schematic. The benches are built but are not in the sign-off configuration yet, because together they would take CI past its time (signoff/pending gives each row's reason).

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.2 V (GHz) | benches/vco | 1.037 | 0.707 | 1.567 | 2.0 at most |
| Highest frequency, band 15 at vdd − 0.2 V (GHz) | benches/vco | 6.927 | 5.530 | 8.451 | 4.0 at least |
| Least overlap of adjacent bands (%) | benches/vco | 20.2 | 10.8 | 27.1 | 3 at least |
| Least band span over the ss window (%) | benches/vco | 46.4 | 34.4 | 55.1 | 22 at least |
| Output duty over 20 seeds, 10 mV sigma (%) | benches/buffer | 47.4 to 51.9 | 47.1 to 51.9 | 47.5 to 51.7 | 46 to 54 |
| Divider count errors, moduli 8 to 31 | benches/divider | 0 | 0 | 0 | 0 |
| Retiming slack at P0's flop (ps) | benches/divider | 10.4 | 13.6 | 9.2 | 0 at least |
| Converter full-scale error, worst of 2, 3, 4 GHz (%) | benches/dtc | −0.33 | −0.86 | −0.13 | −1 to +10 |
| Converter latency at 2 GHz (ps) | benches/dtc | 834 | 1013 | 549 | 1200 at most |
| Converter step errors, code 40 to 120 every cycle | benches/dtc | 0 | 0 | 0 | 0 |
| Pump current at ICP 6, up / down (µA) | benches/pfdcp | 17.54 / 17.55 | 14.48 / 14.50 | 22.74 / 22.73 | |
| Pump mismatch over 0.2 V to vdd − 0.2 V (%) | benches/pfdcp | +0.31 | −0.52 | +1.13 | 2 at most |
| Detector reset pulse (ps) | benches/pfdcp | 31.7 | 38.0 | 27.3 | 25 to 40 |
| Arbiter offset (ps) | benches/pfdcp | −0.05 | −0.05 | −0.05 | 1 at most |
| PHASE_OK with FB 200 ps early, late, on time | benches/pfdcp | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 |

The oscillator draws 6.9 mW with its taps at 4 GHz and tt, and the output buffer 0.12 mW (benches/vco). At 4 GHz the converter draws 0.032 mW with 250 MHz pulses (benches/dtc).

## Using the interpolator range

The interpolator's ramp must stay slower than its input spacing, and the ramp speed differs about 3.3 times between ff and ss while the bank spans about 1.95 times. RANGE is taken from BAND and N through one table in the logic (rtl/range_table.sv), because the band that band search picks for a given N moves with the corner as the ramp speed does. RANGE changes only at band search or UPDATE, because a change steps the converter's latency. Every bench reads the same table. The cells that only the crossing corners would use follow a rule given in the design notes and have not been simulated at the crossings yet.

## Known limits of this revision

- The loop is shown at tt. At ss the converter stops passing edges in the whole-loop run, and the every-corner rows are not yet claimed (see signoff/pending).
- The loop bench takes about 48 minutes of CPU at tt in CI, over the plan's 30. The whole-loop runs need Gear integration and a 2.5 ps largest step on this kit, and about 870 transistors are evaluated at every step.
- Random jitter, spurs, bandwidth and phase margin need the real-number model and the noise budget, which are not built yet.
