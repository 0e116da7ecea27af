# kerfrac datasheet

kerfrac multiplies a 250 MHz reference by N.F, from 8.0 to 16.0, and drives the tile's clock spine from 2.0 to 4.0 GHz. A first-order 13-bit accumulator toggles the divider between N and N+1, and a digital-to-time converter delays each divider edge by the accumulator's residue. Because the converter's delay comes from the oscillator's own period (a three-phase generator at 0, 0.5 and 1 period, then six interpolator stages down to a step of T/128), its full scale tracks frequency, corner and temperature, and only a small gain trim is left to the logic.

This revision is a schematic on ASAP7 predictive models at 0.7 V ±5%, from −40 to 125 °C. Every figure below says which run made it and whether it comes from the schematic, from a behavioural stand-in or from the real-number model. No layout has been drawn, and the logic has not been through the layout flow yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| REF | in | 250 MHz reference |
| CLKOUT | out | Output clock onto the tile's spine (25 fF) |
| VDD, VSS | supply | 0.7 V ±5% |

The register port, status outputs and reset of the control logic (rtl/kerfrac_logic.sv) are described in the design notes ("Control logic"). The logic drives the analog blocks through these signals.

| Internal signal | Width | Meaning |
|---|---|---|
| BAND | 4 | Oscillator band, 15 is the fastest |
| ICP | 4 | Pump current, one unit (about 2.2 µA at tt) × (ICP + 1) |
| RANGE | 2 | Interpolator capacitor bank, from BAND and N through the logic's table |
| GAIN | 12 | Converter gain word, 2048 nominal, trimmed by the LMS loop |
| MOD | 5 | Modulus N + carry, 8 to 31 |
| RESIDUE | 7 | Scaled residue, the converter's code |

## Results

The figures of every row, with their corners, limits and runs, are in the README's results table, which comes from the clean-clone sign-off run of this revision. In short, at tt, ss and ff on the schematic the loop settles from a 100 ps phase error to about 1 ps rms, the whole loop on transistors counts right and pumps the right way in every cycle with 2 to 3.4 ps of cycle-to-cycle phase change, and it draws 7.1 mW at 4.0 GHz and tt. The model gives 4.0 to 7.0 MHz of bandwidth, at least 56° of phase margin and about 1.9 ps rms of estimated jitter at ss.

The oscillator draws about 6.9 mW with its taps at 4 GHz and tt, and the output buffer about 0.1 mW (benches/vco, first loop).

## Using the interpolator range

The interpolator's ramp must stay slower than its input spacing, and the ramp speed differs about 3.3 times between ff and ss while the bank spans about 1.95 times. RANGE is taken from BAND and N through one table in the logic (rtl/range_table.sv), because the band that band search picks for a given N moves with the corner as the ramp speed does. RANGE changes only at band search or UPDATE, because a change steps the converter's latency. Every bench reads the same table. The cells that only the crossing corners would use follow a rule given in the design notes and have not been simulated at the crossings yet.

## Known limits of this revision

- The pump's static offset under the specified mismatch reaches 3.4 ps at ss and 1.5 ps at tt at the ends of the control window, against the 1 ps that the gain trim assumes.
- At ff the ring, started with equal outputs in every stage in band 15 at 0.2 V, does not reach its oscillation within the bench's case.
- The fractional spur, the model's comparison with the transistors, the logic's layout flow and the crossing corners are not done yet.
- Several benches, the loop bench above all (45 to 110 CPU-minutes a corner), are over the plan's CPU budgets.
