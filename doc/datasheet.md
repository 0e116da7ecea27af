# kerfrac datasheet

kerfrac is a fractional-N clock generator for one tile of a many-tile accelerator. It multiplies a 250 MHz reference by N.F, from 8.0 to 16.0, and drives the tile's clock spine from 2.0 to 4.0 GHz. A first-order 13-bit accumulator toggles the divider between N and N+1, and a digital-to-time converter delays each divider edge by the accumulator's residue. The converter's delay comes from the oscillator's own period: a three-phase generator retimes the divider edge at 0, 0.5 and 1 period, and six interpolator stages halve that spacing down to a step of T/128. Its full scale therefore tracks frequency, corner and temperature, and an LMS loop on a bang-bang phase sampler trims the small gain error that is left.

This revision is a schematic on ASAP7 predictive models at 0.7 V ±5%, from −40 to 125 °C. No analog layout is drawn, and the estimated wire loads (0.15 fF on every local net) stand in for it. The control logic has been through the kit's stock OpenROAD flow. Every figure below names the run that made it and says whether it comes from the schematic, the real-number model or the logic's layout.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| REF | in | 1 | 250 MHz reference |
| CLKOUT | out | 1 | Output clock onto the tile's spine (25 fF) |
| RST_N | in | 1 | Asynchronous reset, active low, released through a synchroniser on each clock |
| CFG_WE | in | 1 | Register write strobe, sampled on REF |
| CFG_ADDR | in | 3 | Register address |
| CFG_WDATA | in | 16 | Write data |
| CFG_RDATA | out | 16 | Read data, combinational from CFG_ADDR |
| LOCK | out | 1 | Loop in lock, on REF |
| CAL_FAIL | out | 1 | Converter gain calibration out of range, on REF |
| VDD, VSS | supply | | 0.7 V ±5% |

Inside the IP the logic drives the analog blocks through BAND (4 bits, oscillator band), ICP (4 bits, pump current), CP_EN, HOLD, MOD (5 bits, modulus N + carry), RESIDUE (7 bits, converter code) and RANGE (2 bits, interpolator capacitor bank), and reads FBCLK, EARLY and PHASE_OK.

## Registers

Registers are written on REF's rising edge with CFG_WE high.

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | N | 4:0 | 12 | Integer part, 8 to 16 |
| 1 | F | 12:0 | 0 | Fraction in 8192ths |
| 2 | BAND | 3:0 | 8 | Oscillator band, set by band search or written as a preset |
| 3 | ICP | 3:0 | 6 | Pump current code |
| 4 | GAIN | 11:0 | 2048 | Converter gain word. A write presets it, a read returns the word in use |
| 5 | CTRL | 3:0 | 0 | START (bit 0), PRESET (1), LMS_EN (2), UPDATE (3) |
| 6 | STATUS | 4:0 | 0 | LOCK (0), CAL_FAIL (1), BUSY (2), BAND_DONE (3), CFG_ERR (4), read only |

A write that would put N.F outside 8.0 to 16.0, a GAIN outside 1792 to 2304, or a BAND or ICP above 15 is ignored and sets CFG_ERR, which the next accepted write clears. To move between N = 8 + 8191/8192 and 16, write F = 0 first. START and UPDATE are strobes. PRESET and LMS_EN are levels, and every CTRL write sets all four bits, so keep LMS_EN set in the word that carries UPDATE.

ICP must suit the band in use: the loop's bandwidth scales with ICP times the oscillator's gain. The model bench picks ICP from the measured gain and pump current for each operating point, and the values that it picks at each corner are printed in its output.

## Starting the loop

1. Hold RST_N low until REF runs, then release it.
2. Write N and F, ICP, and GAIN = 2048.
3. Write CTRL with START and LMS_EN set. For a known operating point you can write BAND first and set PRESET as well, and the logic then checks that band with one count instead of searching.
4. Wait for LOCK in STATUS or on the LOCK port.

The sequencer biases the ring for 64 reference cycles with VCTRL held at mid-supply, runs band search (five counts of 256 reference cycles, about 5.8 µs) with the accumulator running at the programmed N.F, loads RANGE from the band and N, closes the loop, and asserts LOCK after eight 64-cycle count windows of exactly 64 feedback edges and 512 cycles in a row with the phase within the lock sampler's window. If the loop does not lock within 4000 cycles (16 µs), band search runs again. The LMS trims GAIN only while LOCK is high and the residue is moving, so GAIN stays put in integer mode.

## Changing frequency

Write N and F, then write CTRL with UPDATE (and LMS_EN) set. LOCK drops at once. The band is kept when the new target lies within ±H of the band's stored count, where H is 12.6% (the least half-span of any band at any corner, less the ring's drift from −40 to 125 °C). GAIN and RANGE are kept with the band. Otherwise band search runs again. A 10% change within one band settles to 100 ppm in 0.88 µs through this sequence (logic bench, RTL and model), against 4 µs.

While the loop runs, a loss of lock (a count window other than 64, or 16 cycles in a row with the phase outside the sampler's window) drops LOCK and returns the sequencer to acquisition. If lock does not return within 16 µs, band search runs again. This recovers a band that the die's temperature has pulled out of reach.

## Status

| Bit | Meaning | What to do |
|---|---|---|
| LOCK | The loop is in lock at the N.F in force | Wait for it after START or UPDATE |
| CAL_FAIL | GAIN reached 1792 or 2304 and stayed there | The converter span is out of the trim range; the fractional spurs rise |
| BUSY | Band search or the preset check is running | |
| BAND_DONE | The band is chosen and the loop is closed | |
| CFG_ERR | The last write was refused | Check N.F and the value, and write again |

## Performance

Worst figure over tt, ss and ff (0.7 V at 25 °C, 0.665 V at 125 °C, 0.735 V at −40 °C with the passives at ±20%), from the clean-clone sign-off run of commit c584f82. The README's results table gives every row at every corner with its margin.

| Row | Worst figure | Corner | Limit | Source |
|---|---|---|---|---|
| Output range | 0.646 to 4.52 GHz across the bands (windows 0.2 V to vdd − 0.2 V) | ss | covers 2.0 to 4.0 GHz | schematic, oscillator bench |
| Band overlap | 13.2% | ss | at least 3% | schematic, oscillator bench |
| Closed-loop bandwidth, N from 8 to 16 | 4.02 to 7.37 MHz | tt, ss | 1.5 to 12 MHz | model |
| Phase margin | 56.1° | ff | at least 45° | model |
| Integrated jitter, 10 kHz to 100 MHz, N = 12 + 2592/8192 | 1.84 ps rms (estimate) | ss | at most 5 ps | model |
| Fractional spur at N = 12 + 2592/8192 | −57.9 dBc | ff | at most −32 dBc (−38 stretch) | model with the converter's measured delays |
| Reference spur, 4.0 GHz, integer mode | −87.4 dBc | ff | at most −33 dBc | schematic, pump bench |
| Output duty over 20 mismatch seeds | 47.2 to 52.1% | ss, ff | 46 to 54% | schematic, buffer bench |
| Divider count (moduli 8 to 16 changed every cycle at 2.0 GHz, 8 to 31 at the top band's frequency) and retime slack | 0 errors, 9.1 ps | ff | 0 errors, slack at least 0 | schematic, divider bench |
| Converter full-scale error | 0.72% | ff | at most 10% | schematic, converter bench |
| Converter INL at 4 GHz | 0.37 LSB | ss | at most 1 LSB (stretch) | schematic, converter bench |
| Settling, 10% step within one band, to 100 ppm | 1.25 µs | ss | at most 4 µs | model |
| Settling through the UPDATE sequence | 0.88 µs | | at most 4 µs | RTL and model |
| Lock, rms phase error after a 100 ps step | 1.40 ps | tt | at most 10 ps | schematic, settling run |
| Cycle-to-cycle phase change, whole loop | 2.74 ps | ff | at most 10 ps | schematic, transistor run |
| Model against the settling run | 3.14% | ss | at most 20% | model and schematic |
| Power at 4.0 GHz | 7.21 mW | tt | at most 30 mW | schematic, power run |
| Logic timing with a 5% derate | setup 0.151 ns, hold 0.027 ns, 0 routing violations | slow, fast | no negative slack, no routing violation | logic's layout |


## Power

| Part | tt | ss | ff | Source |
|---|---|---|---|---|
| Whole loop at 4.0 GHz (ring, taps, output buffer, divider, phase3, converter, detector, pump, bias) | 7.21 mW | 4.95 mW | 11.15 mW | schematic, power run of the loop bench (ss and ff from the clean-clone run of 19d4bf3, since when the power run is made at tt only) |
| Detector, pump and lock sampler in lock at 4.0 GHz | 0.049 mW | 0.043 mW | 0.065 mW | schematic, pump bench |
| Control logic | | 1.45 mW (slow library) | 2.38 mW (fast library) | the flow's estimate at its default switching activity, flow bench in the same run |

The power row is judged at tt, where the whole loop draws 7.21 mW against 30 mW. The logic is not in the loop run. Its estimate takes the tool's default activity on every net and is above the plan's budget of 1.0 mW. A breakdown of the loop's power by block has not been simulated for this revision.

The figure of merit, 10 log10((jitter / 1 s)² × power / 1 mW), is −226.1 dB with the jitter estimate at ss (1.84 ps) and the power at tt (7.21 mW), both from the clean-clone run of c584f82, and −227.8 dB with the power at ss (4.95 mW, clean-clone run of 19d4bf3).


## Phase noise and jitter

The closed-loop phase noise at ss is drawn by source below. Of the 1.84 ps integrated from 10 kHz to 100 MHz, the filter resistor gives 1.55 ps, the oscillator 0.88 ps, the pump and bias 0.40 ps, the converter 0.12 ps (0.5 ps of converter jitter assumed) and the reference 0.08 ps (−150 dBc/Hz assumed). These are estimates: ngspice has no periodic noise analysis, so the oscillator's part comes from impulse sensitivities (charge kicks in one ring transient) and device noise from .noise at 12 bias points of the cycle, through the loop fitted at that corner (model bench at ss, clean-clone CI run of c584f82).


## Plots

![Oscillator bands at tt, ss and ff](plots/tuning.png)

![Settling from a 100 ps phase error at tt](plots/lock.png)

![Closed-loop phase noise by source at ss](plots/noise.png)

![Routed control logic](plots/layout.png)

## Known limits of this revision

- At ss the pump delivers extra down charge for about five reference cycles after a run of DN pulses, so in the whole-loop transistor run 5 of 10 cycles just after the reference steps from late to early draw charge of the wrong sign, and the lock_sign row is missed there. tt and ff show none. The cause is not found yet.
- The pump's static offset under 10 mV of threshold mismatch reaches 3.4 ps at ss and 1.5 ps at tt at the ends of the control window, against the 1 ps that the gain trim assumes. At the control voltage of 4.0 GHz it is 1.15 ps at ss and 0.28 ps at tt. Three attempts are recorded in the design notes, and the third meets 1 ps in the pump bench but is not yet in the design, because it raises the pump's noise and has not run in the loop.
- The arbiter's own offset over the same seeds is 0.22 ps at tt and 0.39 ps at ss, above its 0.2 ps share.
- The converter's reset now comes from a replica of its slowest path and passes every edge at the top band with VCTRL at vdd (converter bench). The spur, model and loop benches have not yet run with it, so the figures above that come from them were made with the earlier reset.
- EARLY is sampled on FBCLK, which at ff and N = 8 comes close to FB's own change at low codes, so the LMS can read EARLY in its flop's window.
- The pump current is set by the benches from figures simulated at the corner. The logic has no ICP table yet, so with ICP left at its reset value the bandwidth at N = 12 + 2592/8192 is 7.4 to 9.0 MHz, inside the 1.5 to 12 MHz limit but away from the 5 MHz design point.
- The fractional spur is computed with GAIN preset to the fitted span, not trimmed by the LMS from 2048, and the near-integer and near-half-integer channels are 12 to 17 dB worse than the specified one.
- The bias current moves by up to 21% over the supply's ±5%.
- At the crossings (doc/crossings.md) every block works, but the pump bench finds no DC operating point at ss and −40 °C, and the pump offset is missed at two crossings as at tt and ss.
- With every wire load doubled (doc/wires.md) every row held except the divider at ss, which passed in a patched copy once the retime flop's evaluate pair was widened. That flop is now in the design, but the whole study has not been rerun with it.
- The loop's power is not broken down by block, and the logic's power is a default-activity estimate above its budget.
