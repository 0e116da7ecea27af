# Detector, pump, filter, bias, preset, arbiter and lock sampler

These cells form the transistor part of the settling run. The bias sets a 10 µA reference from an ideal resistor. The pump copies it into about 2.2 µA × (ICP + 1) each way at tt near the ICP table's codes, 3 to 6. Higher codes give increasingly less, because the programmed current flows into one diode whose gate voltage rises with the code and takes headroom from the PMOS unit sources. The measured unit current times R1 is 13.2, 13.3 and 13.4 mV at tt, ss and ff, so Icp × R1 does not move with the resistor spread. The detector drives the pump, the arbiter gives the sign of the phase error to the LMS loop, and the lock sampler tells the logic whether the phase is inside its window.

## Cells

| Cell | Ports | Kind | Devices |
|---|---|---|---|
| bias | ISNK VDD VSS | leaf | 10 |
| pfd | REF FB UP UPB DN DNB VDD VSS | leaf | 33 |
| cp | UP UPB DN DNB EN ICP3 ICP2 ICP1 ICP0 ISNK VCTRL VDD VSS | parent of cp_amp | 35 |
| cp_amp | INP INN OUT VDD VSS | leaf | 16 |
| lf | VCTRL VSS | leaf | 0 |
| vset | HOLD HOLD_HIGH HOLD_LOW VCTRL VDD VSS | leaf | 18 |
| bbpd | REF FB EARLY VDD VSS | leaf | 40 |
| lockdet | REF FB UP DN PHASE_OK VDD VSS | leaf | 34 |

A deck lists the leaves in its netlist and includes analog/cp.sp itself. The filter's C1 node is `vc1`, so a bench sets it with `.ic v(xlf.vc1)=...`.

## Operation

The bias is a threshold-over-resistor reference. Three matched PMOS copies drive the reference device's gate-source voltage (about 0.28 V) across Rref and return that current to the reference device, and an NMOS stage closes the loop on their gate. The copies that matter drain into fixed voltages and the output mirror is cascoded, so the current holds within 0.7% over the supply's ±5% at tt, ss and ff. A start-up device pulls the PMOS gate down while the reference device's gate is low, and a sense device turns it off once current flows. The design and its failures are in the note "Bias current over the supply".

The detector has two resettable flops whose nodes are all held statically by weak keepers, so UP or DN stays asserted for a whole reference period at ss and 125 °C. Because the flops are static they have two DC states, and a deck that starts from the operating point sets the cleared one with `.ic`. The reset runs through an ideal resistor into the gate of an NMOS capacitor. That product moves by about 2% over corners, while the gates in the loop move by nearly 2:1, which is why the pulse stays inside 25 to 40 ps. UPB and DNB come from their own inverters for the steering pairs.

The pump steers a source and a sink between VCTRL and a dump node. While no pulse is on, both currents flow into the dump node, and cp_amp moves the source gate until that node sits at VCTRL. The source therefore equals the sink at the present VCTRL, and the dump node needs no buffer. The source and the sink are cascoded, so the amplifier's offset moves the current less, and each side of the amplifier is four devices in parallel. With EN low, the sink bias is pulled to VSS and the unit branch is opened, and the replica loop then turns the source off. The pump's own inverters buffer EN and ICP.

The preset drives VCTRL to vdd/2 through a transmission gate while HOLD is high. Each half of the gate has its own divider, so that with HOLD low both halves are held past off. HOLD_LOW and HOLD_HIGH drive VCTRL to 0.3 × VDD and 0.7 × VDD, the control window's edges at 0.665 V, each through one pass device from its own divider, which the control logic uses to count a band at the window's edge (note "Preset edge levels"). Each divider draws about 1 mA, only while its hold is high.

The arbiter is a NAND mutual exclusion element followed by a NAND set-reset latch. Its two halves are identical and loaded alike. The request NMOS and the cross-coupled NMOS, which set the decision, are five and eight single-fin devices in parallel to average their threshold offsets, and each pin carries only one request PMOS besides, because every fin on REF and FB slows the edge over which a threshold offset becomes a time offset. EARLY is high when FB rose first, and it holds until the next decision (but see "Arbiter decision offset under mismatch" for what it does when FB falls before REF).

The lock sampler delays REF and FB by about 90 ps (an ideal resistor into an NMOS gate, then two inverters), samples UP on the delayed REF and DN on the delayed FB in single-phase clocked flops, and asserts PHASE_OK when both samples are low.

## Results

The figures come from the schematic, with `python3 benches/pfdcp/bench.py --corner CORNER` run by hand. The pump figures are at the code that the bench picks for 4.0 GHz. Mismatch is the difference between up and down currents over their mean, with VCTRL at 0.2 V, vdd/2 and vdd − 0.2 V, and the worst case is shown. The mismatch run puts delvtrand on every transistor of bias, pfd, cp_amp, cp and bbpd, drawn from a normal distribution with a 10 mV sigma by numpy's default_rng with seeds 1 to 20.

| Figure | tt | ss | ff |
|---|---|---|---|
| Oscillator gain at 4.0 GHz (GHz/V) | 6.75 | 5.29 | 7.31 |
| VCTRL for 4.0 GHz (V) | 0.339 | 0.349 | 0.346 |
| ICP for 4.0 GHz, N = 16 | 3 | 4 | 3 |
| Up and down current at that code, vdd/2 (µA) | 9.37, 9.37 | 9.79, 9.79 | 11.85, 11.84 |
| Worst mismatch over the window, no mismatch draw (%) | +0.34 | +0.43 | +0.97 |
| Average current into VCTRL with EN low, pulses running (nA) | 60 | 113 | 28 |
| Reset pulse (ps) | 32.8 | 39.7 | 28.3 |
| Net pump time with FB 3.5 ns late (ns) | 3.501 | 3.502 | 3.501 |
| Charge with FB 3.5 ns late, share of Icp × 3.5 ns (%) | 233 | 153 | 344 |
| Wrong PHASE_OK decisions, on time, 200 ps early, 200 ps late | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Lock sample delay after REF (ps) | 91 | 114 | 72 |
| Power of pfd, cp, bias, bbpd, lockdet at 250 MHz (µW) | 49 | 43 | 65 |
| Reference spur at 4.0 GHz (dBc) | −94.3 | −90.3 | −85.8 |
| Worst pump mismatch over 20 seeds, whole window (%) | 3.99 | 7.71 | 2.54 |
| Worst pump mismatch over 20 seeds, VCTRL for 4.0 GHz (%) | 0.18 | 1.77 | 0.43 |
| Worst arbiter offset over 20 seeds (ps), from "Arbiter decision offset under mismatch" | 0.17 | 0.17 | 0.09 |
| Worst static offset over 20 seeds, whole window (ps) | 1.53 | 3.36 | 0.87 |
| Worst static offset over 20 seeds, VCTRL for 4.0 GHz (ps) | 0.28 | 1.01 | 0.22 |
| Bias current (µA) | 10.27 | 8.27 | 12.96 |
| Supply at which the bias starts (V) | 0.41 | 0.42 | 0.41 |
| Largest change of the bias current from 0.700 V, supply 0.665 to 0.735 V (%) | 0.48 | 0.62 | 0.37 |
| Start-up device current over the bias current, same sweep (%) | 0.00006 | 0.0025 | 0.000001 |
| VCTRL error 100 ns after HOLD (mV) | 14.6 | 15.8 | 12.7 |
| Preset leakage with HOLD low, cell before the edge levels (nA) | 0.09 | 0.90 | 0.15 |
| ngspice CPU of the bench (s) | 290 | 390 | 349 |

The four bias rows come from the runs of the present bias (note "Bias current over the supply"), the others from the runs above. The static offset misses its 1 ps over the whole control window at tt and ss, and at ss also at the VCTRL for 4.0 GHz (see the note on pump mismatch). The current with EN low is the switch nodes being charged between VCTRL and the idle dump node at each pulse, about 0.1 fC a pulse. While the pump is off, HOLD keeps VCTRL at vdd/2 through the preset, so this moves VCTRL by well under 0.1 mV.

## Reference spur

The detector, pump and filter run in lock for four reference cycles from the operating point, with VCTRL and C1 preset to the voltage that gives 4.0 GHz, REF and FB aligned through their drivers, ICP from the logic's table at the picked band and N = 16, the preset attached with HOLD low, and the ring's control gates (528 fins) as the load. The spur is the narrowband FM sideband of the 250 MHz component of VCTRL over the last reference period, after the drift over that period is taken off (kerfrac/spur.py). The ripple is below 0.1 mV peak to peak, so the figure says only that the spur is far below −33 dBc. At that level it depends on the solver as much as on the circuit: the tt lock run with a 1 ps largest step instead of 2 ps gave −97.2 dBc instead of −94.3 dBc.

The oscillator gain comes from the oscillator bench's ring deck (benches/vco), run here in the band nearest 4.0 GHz at two control levels 60 mV apart about the lock point. It serves the spur figure only. The pump code is the table's entry for that band at N = 16 (see "Pump current table"), not a code from the measured gain.

## Using the bench

Run `python3 benches/pfdcp/bench.py --corner tt` from the repository root. `pump_current(setup, icp)` returns the up and down currents at VCTRL = vdd/2 for the model fit. The bench runs one ngspice process at a time and prints its own CPU time (cpu_s).

Every run except the bias runs and the preset runs starts from the operating point at full supply, which settles the replica loop at once. The bias and preset runs ramp the supply from zero over 1 ns or 1 µs, and the bias's supply run then sweeps it from 0.665 to 0.735 V.
