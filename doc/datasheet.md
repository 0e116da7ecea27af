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

Inside the IP the logic drives the analog blocks through BAND (4 bits, oscillator band), ICP (4 bits, pump current), CP_EN, HOLD, HOLD_HIGH and HOLD_LOW (VCTRL held at vdd/2, 0.7 × VDD or 0.3 × VDD), MOD (5 bits, modulus N + carry), RESIDUE (7 bits, converter code) and RANGE (2 bits, interpolator capacitor bank), and reads FBCLK, EARLY and PHASE_OK.

## Registers

Registers are written on REF's rising edge with CFG_WE high.

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | N | 4:0 | 12 | Integer part, 8 to 16 |
| 1 | F | 12:0 | 0 | Fraction in 8192ths |
| 2 | BAND | 3:0 | 8 | Oscillator band, set by band search or written as a preset |
| 3 | ICP | 3:0 | 0 | Pump current code, used only while ICP_AUTO is clear |
| 4 | GAIN | 11:0 | 2048 | Converter gain word. A write presets it, a read returns the word in use |
| 5 | CTRL | 4:0 | 0x10 | START (bit 0), PRESET (1), LMS_EN (2), UPDATE (3), ICP_AUTO (4) |
| 6 | STATUS | 4:0 | 0 | LOCK (0), CAL_FAIL (1), BUSY (2), BAND_DONE (3), CFG_ERR (4), read only |

N and F are held as written, and you can write them in either order. The pair is checked when START or UPDATE takes it, and a CTRL write with START or UPDATE while N.F lies outside 8.0 to 16.0 is ignored as a whole and sets CFG_ERR, so the loop stays at the N.F in force. A GAIN outside 1792 to 2304, a BAND or ICP above 15, an N above 31 or an F above 8191 is ignored at the write and sets CFG_ERR. The next accepted write clears CFG_ERR. START and UPDATE are strobes. PRESET, LMS_EN and ICP_AUTO are levels, and every CTRL write sets all five bits, so keep LMS_EN and ICP_AUTO set in the word that carries START or UPDATE.

## Pump current

While ICP_AUTO is set, which it is after reset, the logic sets the pump current from the band in use and the integer part N in force through a fixed table. ICP follows every band that band search or a preset check loads and every UPDATE. The loop's gain is the pump current times R1 times the oscillator's gain over N, and the oscillator's gain over its frequency rises with VCTRL within a band, so the table picks, for each band and N, the code that keeps the crossover nearest 3.5 MHz at tt, ss and ff. The pump current is resistor-set, so its product with R1 is the same at every corner (13.8 to 14.1 mV a unit at ICP 4). Over N from 8 to 16 and every band in use, the model gives a closed-loop bandwidth of 4.3 to 7.4 MHz and a phase margin of at least 56° with the table's ICP.

| Band | N = 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 1 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 2 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 4 | 4 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 5 | 4 | 4 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 6 | 5 | 4 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 7 | 5 | 4 | 4 | 3 | 3 | 3 | 3 | 3 | 3 |
| 8 | 4 | 4 | 4 | 4 | 3 | 3 | 3 | 3 | 3 |
| 9 | 4 | 3 | 4 | 4 | 4 | 3 | 3 | 3 | 3 |
| 10 | 5 | 4 | 3 | 4 | 4 | 4 | 3 | 3 | 3 |
| 11 | 4 | 5 | 4 | 4 | 4 | 4 | 4 | 3 | 3 |
| 12 | 5 | 4 | 5 | 4 | 4 | 4 | 4 | 4 | 4 |
| 13 | 6 | 6 | 5 | 5 | 5 | 4 | 4 | 4 | 3 |
| 14 | 6 | 6 | 6 | 6 | 5 | 5 | 5 | 4 | 4 |
| 15 | 6 | 6 | 6 | 6 | 6 | 6 | 5 | 5 | 5 |

Clear ICP_AUTO and write ICP when you need a bandwidth other than the table's, for example a narrower loop behind a noisy reference or a wider one to suppress more of the oscillator's noise, or to hold the pump at one current while you measure the loop. Near the table's codes, 3 to 6, the pump delivers about 2.3 µA × (ICP + 1) at tt (1.8 µA at ss, 2.9 µA at ff; schematic, pump bench, clean-clone CI run of 87f07a9), and the crossover scales with it. Higher codes give increasingly less than this, because the programmed current flows into one diode whose gate voltage rises with the code and takes headroom from the pump's PMOS unit sources. The unit current at ICP 8 is already 9% below that at ICP 4 at tt (note "Pump current table"), so measure an override in the pump bench before you rely on its crossover. With the table's currents the model bench's sweep over N and the bands in use gives at least 56.0° of phase margin (clean-clone CI run of 87f07a9); an override away from the table has not been swept, so check the margin in the model before you use one. A change of ICP_AUTO or of the ICP register reaches the pump within two REF cycles, and the ICP register keeps its value while the table is in use.

## Starting the loop

1. Hold RST_N low until REF runs, then release it.
2. Write N and F, and GAIN = 2048.
3. Write CTRL with START, LMS_EN and ICP_AUTO set. For a known operating point you can write BAND first and set PRESET as well, and the logic then checks that band with one count instead of searching. If CFG_ERR is set after this write, N.F lies outside 8.0 to 16.0 and the logic has not started.
4. Wait for LOCK in STATUS or on the LOCK port.

The sequencer biases the ring for 64 reference cycles with VCTRL held at mid-supply, runs band search (five counts of 256 reference cycles, about 5.8 µs) with the accumulator running at the programmed N.F, loads RANGE from the band and N, closes the loop, and asserts LOCK after eight 64-cycle count windows of exactly 64 feedback edges and 512 cycles in a row with the phase within the lock sampler's window. If the loop does not lock within 4000 cycles (16 µs), band search runs again. The LMS trims GAIN only while LOCK is high and the residue is moving, so GAIN stays put in integer mode.

## Changing frequency

Write N and F in either order, then write CTRL with UPDATE (and LMS_EN and ICP_AUTO) set, and check that CFG_ERR is clear. LOCK drops at once. The logic then compares the new target with the band's stored count, which is the band's frequency at VCTRL = vdd/2 as band search or the preset check last measured it, and takes one of three paths.

| Target's distance from the stored count, as a share of the target | What the logic does | Settling to 100 ppm after UPDATE |
|---|---|---|
| up to 7.13% (H) | Keeps the band at once, with the loop closed | 0.86 µs for a change from 11 + 4260/8192 to 12 + 5505/8192 (logic bench) |
| 7.13% to 32.7% | Holds VCTRL at the edge of the control window on the target's side and counts the band once at the new N.F (about 1.2 µs). It keeps the band when the band passes the target there, and runs band search otherwise | 1.52 to 2.35 µs for the model bench's five changes at tt, ss and ff |
| beyond 32.7% | Runs band search | about 6.6 µs, with LOCK about 8.4 µs after UPDATE (the model bench's changes at tt when they still ran band search). A count that fails adds about 1.2 µs (7.70 µs in the logic bench's band_change case) |

The count at the window's edge shows whether the band reaches the target inside its control window (0.2 V to VDD − 0.2 V) at the die's present temperature and supply. The preset holds VCTRL at 0.7 × VDD for a target above the stored count and at 0.3 × VDD for one below it. These are the window's edges at 0.665 V, and they lie 10 mV inside the window at 0.7 V and 20 mV inside at 0.735 V, so a band is never kept for a target that it reaches only outside its window. A target between the hold level and the window's edge, or within one count in 256 of the level, reruns band search. A band that temperature has moved away from the target fails the count in the same way.

The spans come from the oscillator bench's band tables. Every band reaches at least 14.80% of the target either side of its count at vdd/2 at every corner (the least is band 15 at ff and 125 °C), and the ring's count drifts by up to 7.60% between −40 and 125 °C. H is 14.80% less that drift, so a band kept at once reaches its target whatever the die's temperature has done since the band was counted. No band's window reaches beyond 28.07% above its count or 18.86% below it at any corner, so beyond 32.7%, with the drift, no band can reach the target, and the logic searches without counting. GAIN is kept whenever the band is, and RANGE and ICP follow the new N.

Settling figures are from the RTL around the real-number model. The model bench runs at tt, ss and ff with the model fitted to the schematic at each corner. Its changes are 10% up and down from the band's count (project row retune_from_count) and three changes that end far from the count inside the window: up from high in the band's search range, down from low in it, and twice up from the count (project rows retune_window_up, retune_window_down and retune_window_twice, ending 17.3%, 13.5% and 20.9% from band 12's count at tt). Each kept its band after one count.

| Row | tt | ss | ff |
|---|---|---|---|
| retune_from_count (µs) | 2.04 | 2.35 | 1.97 |
| retune_window_up (µs) | 1.81 | 2.18 | 1.89 |
| retune_window_down (µs) | 1.82 | 2.10 | 1.80 |
| retune_window_twice (µs) | 1.52 | 2.05 | 1.75 |

These come from the clean-clone CI run of 87f07a9, and hand runs of the model bench on the same logic gave the same figures. The other cases run in the logic bench with the model at its design values in the same CI run (note "Frequency change").

While the loop runs, a loss of lock (a count window other than 64, or 16 cycles in a row with the phase outside the sampler's window) drops LOCK and returns the sequencer to acquisition. If lock does not return within 16 µs, band search runs again. This recovers a band that the die's temperature has pulled out of reach.

## Gain calibration

An arbiter decides at each reference edge whether FB came before REF, and holds that decision on EARLY until the next edge. The logic samples EARLY on REF's falling edge, 2 ns after the rising edge at which FB sits in lock, and pairs the sample with the sign of the same edge's residue. GAIN rises by one when the feedback edge came early with the residue above one half, or late with it below, and falls by one otherwise, within 1792 to 2304. The trim runs only while LOCK is high, LMS_EN is set and, over the last 64 edges, the residue's sign has changed at least every 8 edges. GAIN is therefore held in integer mode and within 576/8192 of an integer (F up to 576 or from 7616), where the residue's pattern is slow enough for the loop to follow it and the static offset alone would decide EARLY. From 586/8192 on the trim runs on every edge, and between the two it runs part of the time. A channel where GAIN is held keeps the GAIN of the last trimmed channel, or the preset. Each update that would pass a limit counts up, and each other update counts down, and CAL_FAIL is set when the count reaches 1024.

The sample needs REF's falling edge well inside the span in which EARLY holds its decision. With REF at 50% duty it lies at least 1.94 ns from either end of that span at every corner, and the FBCLK edges that take it into the LMS at least 1.14 ns from it (converter bench). The arbiter decides only while REF and FB are both high, which lock always gives.

## Status

| Bit | Meaning | What to do |
|---|---|---|
| LOCK | The loop is in lock at the N.F in force | Wait for it after START or UPDATE |
| CAL_FAIL | Updates that would pass 1792 or 2304 outnumbered the others by 1024. A converter just outside the trim range can leave GAIN at a limit with CAL_FAIL clear | The converter span is out of the trim range; the fractional spurs rise |
| BUSY | Start-up, band search, a count of the band (preset or UPDATE) or acquisition is under way | |
| BAND_DONE | The band is chosen and the loop is closed | |
| CFG_ERR | The last write, or the last START or UPDATE, was refused | Check N.F and the value, and write again |

## Performance

Worst figure over tt, ss and ff (0.7 V at 25 °C, 0.665 V at 125 °C, 0.735 V at −40 °C with the passives at ±20%), from the clean-clone sign-off run of commit 87f07a9. The README's results table gives every row at every corner with its margin.

| Row | Worst figure | Corner | Limit | Source |
|---|---|---|---|---|
| Output range | 0.646 to 4.52 GHz across the bands (windows 0.2 V to vdd − 0.2 V) | ss | covers 2.0 to 4.0 GHz | schematic, oscillator bench |
| Band overlap | 13.2% | ss | at least 3% | schematic, oscillator bench |
| Closed-loop bandwidth, N from 8 to 16, ICP from the logic's table | 4.28 to 7.11 MHz | ff, ss | 1.5 to 12 MHz | model |
| Phase margin, the same sweep | 56.0° | ff | at least 45° | model |
| Integrated jitter, 10 kHz to 100 MHz, N = 12 + 2592/8192 | 1.88 ps rms (estimate) | ss | at most 5 ps | model |
| Fractional spur at N = 12 + 2592/8192, after the LMS trim from GAIN = 2048 | −52.6 dBc (GAIN trimmed to 2055) | ff | at most −32 dBc (−38 stretch) | model with the logic's LMS, the worst of 20 mismatch seeds' pump and arbiter offsets and the converter's measured delays, spur bench |
| Worst fractional spur at 11 + 8184/8192, 12 + 8/8192, 12 + 4088/8192 and 12 + 4104/8192, with the LMS running (GAIN held near the integer) | −42.5 dBc | tt | none | model, the same spur bench runs (near_spur_dbc, printed with no limit) |
| Reference spur, 4.0 GHz, integer mode | −89.3 dBc | ss | at most −33 dBc | schematic, pump bench |
| Output duty over 20 mismatch seeds | 47.2 to 52.1% | ss, ff | 46 to 54% | schematic, buffer bench |
| Divider count (moduli 8 to 16 changed every cycle at 2.0 GHz, 8 to 31 at the top band's frequency) and retime slack | 0 errors, 9.1 ps | ff | 0 errors, slack at least 0 | schematic, divider bench |
| Converter full-scale error | 0.74% | ff | at most 10% | schematic, converter bench |
| Converter INL at 4 GHz | 0.36 LSB | ss | at most 1 LSB (stretch) | schematic, converter bench |
| Converter edges lost at the top band with VCTRL at vdd | 0 | every corner | 0 | schematic, converter bench |
| EARLY's sample on REF's falling edge, from the ends of the arbiter's hold span | 1949 ps | ss | at least 200 ps | schematic, converter bench |
| REF's falling edge to the FBCLK edges around it, in lock | 1141 ps | ss | at least 700 ps | schematic, converter bench |
| Settling, 10% step within one band, to 100 ppm | 1.25 µs | ss | at most 4 µs | model |
| Settling through the UPDATE sequence, band kept at once | 0.86 µs | | at most 4 µs | RTL and model, logic bench |
| Settling through the UPDATE sequence, 10% up and down from the band's count | 2.35 µs | ss | at most 4 µs | RTL and model fitted at each corner, model bench |
| Settling through the UPDATE sequence, three changes that end inside the band's window far from its count | 2.18 µs | ss | at most 4 µs | RTL and model fitted at each corner, model bench |
| Settling through the UPDATE sequence with the LMS running, 12 + 926/8192 to 11 + 64/8192 | 1.93 µs | tt | at most 4 µs | RTL and model fitted at each corner, model bench |
| Lock, rms phase error after a 100 ps step | 1.08 ps | tt | at most 10 ps | schematic, settling run |
| Cycle-to-cycle phase change, whole loop | 2.58 ps | ff | at most 10 ps | schematic, transistor run |
| Pump charge of the wrong sign, whole loop, reference stepped from 20 ps late to 20 ps early | 0 cycles | every corner | 0 | schematic, transistor run |
| Model against the settling run | 3.46% | ss | at most 20% | model and schematic |
| Power at 4.0 GHz | 7.23 mW | tt | at most 30 mW | schematic, power run |
| Bias current over the supply's ±5% | 0.62% | ss | at most 3% | schematic, pump bench |
| Static offset under 10 mV of mismatch, worst of 20 seeds | 2.62 ps (arbiter alone 0.199 ps) | ss | at most 1 ps (arbiter 0.2 ps) | schematic, pump bench; missed, see Known limits |
| Logic timing with a 5% derate | setup 0.158 ns, hold 0.026 ns, 0 routing violations | slow, fast | no negative slack, no routing violation | logic's layout |


## Power

| Part | tt | ss | ff | Source |
|---|---|---|---|---|
| Whole loop at 4.0 GHz (ring, taps, output buffer, divider, phase3, converter, detector, pump, bias) | 7.23 mW | | | schematic, power run of the loop bench, clean-clone CI run of 87f07a9 (made at tt only, where the row is judged) |
| Detector, pump, bias and lock sampler in lock at 4.0 GHz | 0.064 mW | 0.053 mW | 0.084 mW | schematic, pump bench, same run |
| Control logic | | 2.15 mW (slow library) | 3.50 mW (fast library) | the flow's estimate at its default switching activity, flow bench in the same run |

The power row is judged at tt, where the whole loop draws 7.23 mW against 30 mW. The logic is not in the loop run. Its estimate takes the tool's default activity on every net and is above the plan's budget of 1.0 mW. A breakdown of the loop's power by block has not been simulated for this revision.

The figure of merit, 10 log10((jitter / 1 s)² × power / 1 mW), is −225.9 dB with the jitter estimate at ss (1.88 ps) and the power at tt (7.23 mW), both from the clean-clone run of 87f07a9.


## Phase noise and jitter

The closed-loop phase noise at ss is drawn by source below. Of the 1.88 ps integrated from 10 kHz to 100 MHz, the filter resistor gives 1.58 ps, the oscillator 0.90 ps, the pump and bias 0.48 ps, the converter 0.12 ps (0.5 ps of converter jitter assumed) and the reference 0.08 ps (−150 dBc/Hz assumed). These are estimates: ngspice has no periodic noise analysis, so the oscillator's part comes from impulse sensitivities (charge kicks in one ring transient) and device noise from .noise at 12 bias points of the cycle, through the loop fitted at that corner with the ICP that the logic's table gives (model bench at ss, clean-clone CI run of 87f07a9).


## Plots

![Oscillator bands at tt, ss and ff](plots/tuning.png)

![Settling from a 100 ps phase error at tt](plots/lock.png)

![Closed-loop phase noise by source at ss](plots/noise.png)

![Routed control logic](plots/layout.png)

## Known limits of this revision

- The static offset under 10 mV of threshold mismatch, worst of 20 seeds at the ICP that the table gives for 4.0 GHz, reaches 2.62 ps at ss and 1.54 ps at tt at the ends of the control window (0.87 ps at ff), against the 1 ps that the gain trim assumes. The pump's mismatch carries nearly all of it, and the arbiter's share is 0.199 ps at worst, within its 0.2 ps. Three attempts on the pump are recorded in the design notes, and the third meets 1 ps in the pump bench but is not yet in the design, because it raises the pump's noise and has not run in the loop. The seeds are drawn per device in netlist order, so the figure moves by about a picosecond at ss whenever a cell ahead of the pump changes its device count.
- Within 576/8192 of an integer the LMS holds GAIN, so the converter's gain there is the one trimmed on the last channel outside that span, or the preset. The converter's INL pattern then falls inside the loop's bandwidth, and the worst fractional spur over 11 + 8184/8192, 12 + 8/8192, 12 + 4088/8192 and 12 + 4104/8192 is −42.5, −50.1 and −42.8 dBc at tt, ss and ff in the model, with GAIN held at 2048 at the two near-integer channels (spur bench, clean-clone CI run of 87f07a9). The specified channel must meet −32 dBc, and no row binds those channels.
- The arbiter decides only while REF and FB overlap, so far from lock (FB ahead by more than its own width, or behind by more than 2 ns) EARLY keeps its last decision. The LMS does not run there.
- The ICP table was designed from the band curves and pump currents of tt, ss and ff. It has not been checked at the crossings, and the cells that none of the three corners uses (bands 0 and 1, and the ends of most rows) take the code of the nearest cell in use.
- At the crossings (doc/crossings.md) every block works, but the pump bench finds no DC operating point at ss and −40 °C, and the pump offset is missed at two crossings as at tt and ss. The crossings study predates this revision's arbiter, bias, converter reset and ICP table; the converter, bias and arbiter were each run by hand at the crossings with their changes (design notes).
- With every wire load doubled (doc/wires.md) every row held except the divider at ss, which passed in a patched copy once the retime flop's evaluate pair was widened. That flop is now in the design, but the whole study has not been rerun with it.
- The loop's power is not broken down by block, and the logic's power is a default-activity estimate above its budget.
