# Pump mismatch under threshold mismatch

## What was seen

With a 10 mV sigma of threshold offset on every device, two seeds at ss gave up and down currents 3 to 7% apart, against 2%. That is about 2.8 ps of static offset over a 40 ps reset pulse, against the 1 ps that the LMS loop assumes.

## Cause

The replica loop makes the source equal the sink at the dump node, so the mismatch left when both switch to VCTRL is the pump's output conductance times the amplifier's offset (the dump node's distance from VCTRL). With delvtrand drawn per device, a wider device does not lower its offset, and the amplifier had one device a side. The source and the sink were single long devices with no cascode.

Runs of the pump alone with only one cell's devices drawn confirm this. At ss, seed 12 gave 1.6%, 0.9% and 5.5% at 0.2 V, vdd/2 and vdd − 0.2 V with only cp_amp drawn, against 0.2%, 0.04% and 0.5% with only cp drawn.

## Attempt 1: cascodes and a four-way amplifier pair

### Changes

| Cell | Change |
|---|---|
| cp | NMOS and PMOS cascodes (8 fins) under the sink and over the source, biased from one pump unit through long, narrow diodes (nncas_bias, npcas_bias) |
| cp_amp | Each input and load device split into four of 2 fins, so the offset averages four draws |
| bbpd | Each device of the mutual exclusion element split into four of 1 fin |

### Result

The figures come from the schematic, `python3 benches/pfdcp/bench.py --corner ss`, 20 seeds (numpy default_rng, seeds 1 to 20) of delvtrand with a 10 mV sigma on every transistor of bias, pfd, cp_amp, cp and bbpd. The pump runs at the code chosen for 4.0 GHz (ICP 4 at ss). The offset of a seed is its worst mismatch times the nominal reset pulse, plus the magnitude of its arbiter offset. The arbiter's leads are resolved to ±0.02 to ±0.09 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst mismatch at the VCTRL for 4.0 GHz (%) | 0.18 | 1.77 | 0.43 |
| Worst mismatch over the control window (%) | 3.99 | 7.71 | 2.54 |
| Worst arbiter offset (ps) | 0.22 | 0.30 | 0.17 |
| Worst static offset at the VCTRL for 4.0 GHz (ps) | 0.28 | 1.01 | 0.22 |
| Worst static offset over the control window (ps) | 1.53 | 3.36 | 0.87 |

The row is not met. The cascodes help in the middle of the window, but at its ends the source (or the sink) and its cascode share less than 0.2 V, the cascode falls into triode, and the output conductance returns. The worst seeds are at vdd − 0.2 V. Shortening the cascode bias diodes to 100 nm gave no real change (seed 12 at vdd − 0.2 V went from 7.1% to 6.6%).

An amplifier with eight single-fin devices a side cut the rms mismatch over 20 seeds at ss from 2.0%, 0.7% and 3.4% to 1.2%, 0.4% and 1.7% at the three levels, with the worst at vdd − 0.2 V still 5.0% (pump alone, runs by hand). It was not kept, because the nominal pump then stopped with "timestep too small" in the first picoseconds after the operating point at ss at two control levels, and a 1 TΩ shunt on every node moved the failure rather than curing it.

What is left to try is an amplifier whose offset does not come from device thresholds (auto-zero of the dump node against VCTRL between reference edges), or a control window that ends 0.25 V from the rails with the oscillator's bands moved to suit.

## Attempt 2: regulated cascodes

### Changes

Each cascode gate was driven by its own small amplifier, which held the drain of the sink (isink_cas) or of the source (isource_cas) about vdd/7 from its rail. The current then no longer followed VCTRL, even where the cascode ran in triode at the ends of the window.

| Cell | Change |
|---|---|
| cp | The cascode bias diodes (npcas_src, nncas_bias, nncas_mir, npcas_bias) were replaced by two regulators, each a pair of 1 fin and 200 nm with a mirror load and a 100 kΩ tail, and by a divider of ideal resistors (100 kΩ, 500 kΩ, 100 kΩ) for their references |
| cp | The cascodes became slvt with 16 fins, so that they need less gate drive in triode |
| cp | An slvt device in series with the sink diode (nndiode_cas) dropped the diode's drain to about the sink's, which kept the unit current within 11% of its old value |
| cp | The source became 16 fins, which put vbp above the amplifier's balanced output at the bottom of the window |
| cp | With EN low, two devices pulled the cascode gates to their rails, because without a pump current the regulators have no balance point, and the loop bench's operating point (pump disabled) did not converge at ff |
| cp | Cbp went from 30 fF to 120 fF, and 100 fF was placed on the dump node itself, because a kick of under 1 mV on vbp at each switching edge moved the source current by up to 2.4% at ff |

The pump grew from 35 to 44 devices. Its ports, the ICP code scheme and the other cells did not change. At ss the replica loop still settled without ringing after a 1 ns lone up pulse.

### Result

The figures come from the schematic, `python3 benches/pfdcp/bench.py --corner CORNER` run by hand with this pump, with the seeds of attempt 1. The oscillator gain in this tree differs from that of attempt 1 (4.81 GHz/V at ss against 5.29), so the code and the VCTRL for 4.0 GHz moved as well. The row with the cascode gates held comes from the same seeded runs of the pump alone, with 1 nF added from each cascode gate to its rail, so that the gates keep their idle voltages through the pulse (runs by hand).

| Figure | tt | ss | ff |
|---|---|---|---|
| ICP for 4.0 GHz | 3 | 5 | 3 |
| Unit current (µA) | 2.275 | 1.765 | 3.087 |
| VCTRL for 4.0 GHz (V) | 0.390 | 0.283 | 0.355 |
| Worst mismatch at the VCTRL for 4.0 GHz (%) | 0.11 | 0.25 | 0.10 |
| Worst mismatch over the control window (%) | 0.26 | 3.08 | 0.91 |
| Worst mismatch over the window, cascode gates held (%) | 2.28 | 7.22 | 1.47 |
| Worst arbiter offset (ps) | 0.22 | 0.30 | 0.17 |
| Worst static offset at the VCTRL for 4.0 GHz (ps) | 0.23 | 0.31 | 0.20 |
| Worst static offset over the control window (ps) | 0.30 | 1.30 | 0.42 |
| Worst mismatch without a mismatch draw (%) | +0.15 | +0.09 | +0.44 |
| Reset pulse (ps) | 32.8 | 39.7 | 28.3 |
| Net pump time with FB 3.5 ns late (ns) | 3.501 | 3.502 | 3.501 |
| Wrong PHASE_OK decisions, on time, early, late | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Average current into VCTRL with EN low (nA) | 70 | 108 | 32 |
| Reference spur at 4.0 GHz (dBc) | −90.7 | −85.2 | −103.6 |
| ngspice CPU of the bench (s) | 360 | 368 | 411 |

At ss, 19 of the 20 seeds stay under 0.75 ps, and seed 6 gives 1.30 ps at VCTRL = 0.2 V. The row is not met at ss.

The attempt was not kept, because most of its gain is in the measurement and not in the loop. The bench holds both switches on for 0.6 ns and averages the current over the last 0.2 ns, and the regulators settle in about 0.3 ns, so the bench reads close to their static effect. A reset pulse lasts 25 to 40 ps, too short for the regulators to act, and over it the pump behaves as one with fixed cascode gates. With the gates held, the worst mismatch at ss is 7.22%, against 6.89% for the pump of attempt 1 run the same way at the same code and levels. The offset that the loop sees at ss is therefore no better, although the bench figure falls from about 3 ps to 1.30 ps. At tt and ff the held-gate figures, 2.28% and 1.47%, are below those of attempt 1 run the same way (3.98% and 2.54%).

The pump's noise also rose. The model bench at ss (`python3 benches/model/bench.py --corner ss`, run by hand on the same tree) gave 2.75 ps of jitter with this pump, of which 2.06 ps came from the pump, against 1.83 ps and 0.40 ps with the pump of attempt 1. The regulators and their reference divider add noise, which most likely reaches the currents through the output conductance of the source and the sink near triode (not checked by a separate run). The other model figures barely moved: bandwidth 4.72 to 7.04 MHz against 4.94 to 7.37 MHz, least phase margin 59.4° against 58.9°, and settling 1.245 µs in both.

### What is left

The worst seeds are those with the largest replica amplifier offset. Seed 6 at ss holds the dump node 20 mV below VCTRL at 0.2 V, and seed 12 holds it 21 mV above at vdd − 0.2 V. Between pulses that squeezes the cascode that is already short of headroom, and when the switches turn over, the cascode's drain steps by the offset and its source follows at once.

With its drain at 0.1 V, the sink at 10.7 µA (ss, ICP 5) runs near triode, where its output conductance is about 13/V of its current. With 200 kΩ tails, the regulator lets the drain move 1.6 mV in steady state for the 19 mV step of seed 6, which is 2.1%, and the transient in the bench's window adds 1.5%. The regulators' gain is about 10. The kit's devices give a gm/gds of about 22 at every length from 20 nm to 400 nm (single devices at 0.5 µA and 0.15 V), so a longer device does not raise it.

Variants that were tried and dropped, at ss with ICP 5:

| Variant | Seed 6, 0.2 V (%) | Seed 12, vdd − 0.2 V (%) |
|---|---|---|
| Regulator tails of 100 kΩ (the form above) | −3.08 | +1.72 |
| Regulator tails of 200 kΩ | −3.57 | +2.10 |
| Regulator tails of 50 kΩ | −2.75 | +2.11 |
| Tails of 200 kΩ, cascodes of 32 fins (slower regulators) | −4.98 | +3.17 |
| Tails of 200 kΩ, sink and its diode of 32 fins | −69 | +5.83 |

The 32-fin sink raised the unit current by 40%, and at seed 6 the source could not follow it (vbp at VSS).

Both limits that attempt 1 found remain. The window's ends leave about 0.19 V for two stacked devices, and the amplifier's offset, about 20 mV at worst over 20 seeds, sets the step at the cascodes' drains. A pump that meets the row for a pulse as short as the reset pulse needs that offset removed (auto-zero of the dump node against VCTRL between reference edges, which needs a phase from the detector or the logic and a bench that settles its state before it measures), or a control window 0.25 V from the rails with the oscillator's bands moved to suit. A bench figure taken from the charge of a pulse as long as the reset pulse, rather than from the current late in a 0.6 ns pulse, would rate a pump with internal loops as the loop sees it.

## Attempt 3: a wide source without cascode, a wide sink and a quieter amplifier

### Where the offset came from

The pump of attempt 1 was run alone at ss (ICP 5, VCTRL at 0.2, 0.25, vdd/2, vdd − 0.25 and vdd − 0.2 V) with a 10 mV threshold shift on one device at a time, and with the 20 seeds of the pump bench. The table gives, for one device of each group, the shift of the dump node from VCTRL and the change of mismatch at vdd − 0.2 V.

| Device | Dump node shift (mV) | Mismatch at vdd − 0.2 V (%) |
|---|---|---|
| Amplifier input (npin_p1, one of four) | +2.5 | +0.69 |
| Amplifier load diode (nnload1, one of four) | −3.3 | −0.85 |
| Amplifier mirror (nnmirror1, one of four) | +3.4 | +0.93 |
| Sink (nnsink) | −1.3 | −0.37 |
| Sink diode (nndiode) | +0.9 | +0.18 |
| Source (npsource) | +0.4 | +0.11 |
| Cascodes, switches and cascode bias | below 0.2 | below 0.03 |

Summed over all devices, the amplifier makes 98% of the mismatch variance at vdd − 0.2 V, of which the mirror load is 62% and the input pair 37%. A load device counts for 1.3 to 1.4 times an input device, because they run at a higher gm/I. Everything in cp together is below 2%, mostly the sink. Over the 20 seeds the dump node sat between −31 and +24 mV from VCTRL, and the worst seed gave +6.87% at vdd − 0.2 V with the dump node 18 mV high.

The second factor is how much mismatch a millivolt of dump offset makes: 0.29%/mV at vdd − 0.2 V, 0.10%/mV at 0.2 V and 0.05%/mV at vdd/2. At vdd − 0.2 V the source had 0.13 V, its cascode 0.04 V and its switch 0.02 V. At 125 °C a device of this kit needs about 0.15 V to bring its output conductance down to 1.4/V of its current (pmos_rvt, 32 fins, 100 nm, about 11 µA: 2.3/V at 0.125 V and 0.68/V at 0.2 V, from a DC sweep), so two stacked devices cannot both saturate in the 0.18 V that is left, and the cascode only costs headroom.

### Changes

| Cell | Change | Reason |
|---|---|---|
| cp | Source 32 fins (was 8), no cascode; npcas, nncas_mir and npcas_bias removed | A single wide device keeps a lower output conductance at vdd − 0.2 V than two stacked ones |
| cp | Sink and its diode 32 fins (was 8), cascode kept | Lower current density, so the sink stays nearer saturation at 0.2 V |
| cp | Cbp 120 fF (was 30 fF) | Each switching edge kicks vbp through the wide source's gate-drain capacitance. With 30 fF the up current at ff and VCTRL = 0.2 V was 1.5% high without a mismatch draw, with 120 fF 0.5% |
| cp_amp | Input pair six devices of 1 fin a side (was four of 2 fins) | Six draws a side instead of four |
| cp_amp | Load eight devices of 1 fin, lvt, 200 nm a side (was four of 2 fins, slvt, 100 nm) | Eight draws a side at a lower gm/I, and a balanced output near the 0.35 V that the wide source needs |

The pump now has 32 devices and the amplifier 28 (35 and 16 before). Ports and the ICP scheme are unchanged. The pump bench must then read the source's drain as `isource`, because the node `isource_cas` no longer exists.

Eight input devices a side were tried first. Every deck holding two or more pumps then stopped with "timestep too small" within the first femtoseconds after the operating point, at ss and at every option tried (Gear, KLU, gmin, pivot and charge tolerances, rshunt), while a deck with one pump ran. Six a side run.

With the shift-one-device method at ss, the estimated sigma of the mismatch at vdd − 0.2 V fell from 3.4% to 1.0% before Cbp was raised, of which 0.119%/mV came from the sensitivity (was 0.29) and 8.3 mV from the amplifier's offset sigma (was 11.7).

### Result

The figures come from the schematic, `python3 benches/pfdcp/bench.py --corner CORNER` run by hand with this pump, seeds 1 to 20 as before. A device's draw depends on its place in the netlist, so the seeds are new draws for this pump and cannot be compared one by one with those of attempts 1 and 2.

| Figure | tt | ss | ff |
|---|---|---|---|
| ICP for 4.0 GHz | 3 | 4 | 3 |
| Unit current (µA) | 2.359 | 2.026 | 2.974 |
| VCTRL for 4.0 GHz (V) | 0.342 | 0.362 | 0.355 |
| Worst mismatch without a mismatch draw (%) | +0.15 | +0.52 | +0.43 |
| Worst mismatch over the control window, 20 seeds (%) | +0.77 | −2.12 | +1.49 |
| Worst arbiter offset (ps) | 0.19 | 0.27 | 0.13 |
| Worst static offset at the VCTRL for 4.0 GHz (ps) | 0.21 | 0.31 | 0.20 |
| Worst static offset over the control window (ps) | 0.35 | 0.85 | 0.51 |
| Reset pulse (ps) | 32.8 | 39.7 | 28.3 |
| Net pump time with FB 3.5 ns late (ns) | 3.501 | 3.502 | 3.501 |
| Wrong PHASE_OK decisions, on time, early, late | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Average current into VCTRL with EN low (nA) | 55 | 98 | 30 |
| Reference spur at 4.0 GHz (dBc) | −95.1 | −83.8 | −119.6 |
| ngspice CPU of the bench (s) | 368 | 373 | 537 |

The row is met at every corner in these runs. The worst seed at ss is seed 10 at VCTRL = 0.2 V, and the margin there is 0.15 ps. The shift-one-device estimate gave a sigma of about 1% at vdd − 0.2 V at ss, so another set of 20 seeds can come close to 1 ps. The unit current is 4 to 8% higher than with the pump of attempt 1, and the code for 4.0 GHz at ss is 4 in these runs.

After a lone 1 ns up pulse at ss (ICP 4, run by hand), the dump node settles within 100 ns at all three control levels, with one undershoot of about 0.8 mV at vdd − 0.2 V against 0.1 mV for the pump of attempt 1. At 0.2 V it settles at +7.3 mV from VCTRL, the amplifier's systematic offset at this code. The same check was not run at ff.

At ff, seed 2 did not find an operating point (gmin and source stepping failed). The bench used for this attempt runs a seeded deck again with `.options rshunt=1e12` when its operating point fails, which adds under 1 pA a node, and the project's bench needs the same change if the pump is kept. That path was taken only at ff seed 2. The ss and tt runs never reached it.

An earlier run of the same pump with Cbp at 30 fF gave 0.60, 0.82 and 1.10 ps at tt, ss and ff. At ff the worst seed was +3.59% at VCTRL = 0.2 V, where every seed was positive and the mismatch without a draw was +0.97%. It did not come from the amplifier, whose share there is 0.01%/mV, but from the kick on vbp, and it followed the pump current (10 mV on the reference diode npref moved it by −0.17%). Cbp at 120 fF removed most of it.

### Pump noise

The pump noise deck of the model bench (both switches on, ICP 4, VCTRL 0.362 V, ss), run on this pump with Cbp at 30 fF and on the pump of attempt 1, gives these current densities into VCTRL.

| Frequency | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| Pump of attempt 1 (pA/√Hz) | 37.9 | 12.6 | 5.5 | 4.1 | 4.0 | 4.0 |
| This pump (pA/√Hz) | 118.8 | 30.2 | 11.0 | 6.9 | 6.3 | 6.0 |

From 10 kHz to 100 MHz the noise rises by 1.5 to 2.4 times, most likely because the wide source and sink run at a higher gm/I and the source has no cascode (not checked by a separate run). The model bench, which turns this into jitter, was not run with this pump.

### Status

The pump meets the row in these hand runs and keeps the other rows of the pump bench, but it is not kept yet. Its noise from 10 kHz to 100 MHz is 1.5 to 2.4 times that of the pump of attempt 1 and its jitter has not been computed. Its operating point is fragile at ff, where one seeded deck needed the shunt, a deck of five pumps alone stopped with "timestep too small", and one of three pumps found its operating point only with the shunt. Before it can be kept, the loop, model and spur benches must run with it at every corner, and the model bench must show the jitter within its row.

A control window 0.25 V from the rails was not needed. With this pump (Cbp at 30 fF, ICP 5), the shift-one-device estimate at ss gives a mismatch sigma of 0.35% at 0.25 V and 0.56% at vdd − 0.25 V, against 0.60% and 0.99% at 0.2 V and vdd − 0.2 V.
