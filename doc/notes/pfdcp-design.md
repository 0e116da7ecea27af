# Detector, pump, filter, bias, preset, arbiter and lock sampler

These cells form the transistor part of the settling run. The bias sets a 10 µA reference from an ideal resistor. The pump copies it into 2.5 µA × (ICP + 1) each way, so Icp × R1 does not move with the resistor spread. The detector drives the pump, the arbiter gives the sign of the phase error to the LMS loop, and the lock sampler tells the logic whether the phase is inside its window.

## Cells

| Cell | Ports | Kind | Devices |
|---|---|---|---|
| bias | ISNK VDD VSS | leaf | 6 |
| pfd | REF FB UP UPB DN DNB VDD VSS | leaf | 29 |
| cp | UP UPB DN DNB EN ICP3 ICP2 ICP1 ICP0 ISNK VCTRL VDD VSS | parent of cp_amp | 29 |
| cp_amp | INP INN OUT VDD VSS | leaf | 4 |
| lf | VCTRL VSS | leaf | 0 |
| vset | HOLD VCTRL VDD VSS | leaf | 8 |
| bbpd | REF FB EARLY VDD VSS | leaf | 16 |
| lockdet | REF FB UP DN PHASE_OK VDD VSS | leaf | 34 |

A deck lists the leaves in its netlist and includes analog/cp.sp itself. The filter's C1 node is `vc1`, so a bench sets it with `.ic v(xlf.vc1)=...`.

## Operation

The bias is a threshold-over-resistor reference. The follower forces the reference device's gate-source voltage (about 0.25 V) across Rref, and the PMOS mirror returns that current to the reference device. A PMOS diode on vb pulls the loop out of its zero-current state at power-up and passes well under 1% of the current once the loop runs.

The detector has two dynamic resettable flops. The reset runs through an ideal resistor into the gate of an NMOS capacitor. That product moves by about 2% over corners, while the gates in the loop move by nearly 2:1, which is why the pulse stays inside 25 to 40 ps. UPB and DNB come from their own inverters for the steering pairs.

The pump steers a source and a sink between VCTRL and a dump node. While no pulse is on, both currents flow into the dump node, and cp_amp moves the source gate until that node sits at VCTRL. The source therefore equals the sink at the present VCTRL, and the dump node needs no buffer. With EN low, the sink bias is pulled to VSS and the unit branch is opened, and the replica loop then turns the source off. The pump's own inverters buffer EN and ICP.

The preset drives VCTRL to vdd/2 through a transmission gate while HOLD is high. Each half of the gate has its own divider, so that with HOLD low both halves are held past off and the leakage stays below 1 nA at every corner. The dividers draw 1.2 mA, only while HOLD is high.

The arbiter is a NAND mutual exclusion element followed by a NAND set-reset latch. Its two halves are identical and loaded alike. EARLY is high when FB rose first, and it holds until the next decision.

The lock sampler delays REF and FB by about 90 ps (an ideal resistor into an NMOS gate, then two inverters), samples UP on the delayed REF and DN on the delayed FB in single-phase clocked flops, and asserts PHASE_OK when both samples are low.

## Results

The figures come from the schematic, with benches/pfdcp/bench.py run by hand at each corner. Mismatch is the difference between up and down currents over their mean at ICP 6, with VCTRL at 0.2 V, vdd/2 and vdd − 0.2 V. The worst case is shown.

| Figure | tt | ss | ff |
|---|---|---|---|
| Up current at ICP 6, vdd/2 (µA) | 17.54 | 14.48 | 22.74 |
| Down current at ICP 6, vdd/2 (µA) | 17.55 | 14.50 | 22.73 |
| Icp × R1 relative to tt | 1.00 | 0.99 | 1.04 |
| Worst mismatch over the window (%) | +0.31 | −0.52 | +1.13 |
| Current into VCTRL with EN low (nA) | 5.1 | 19 | 2.3 |
| Reset pulse (ps) | 31.7 | 38.0 | 27.3 |
| Arbiter offset (ps, ±0.25) | −0.05 | −0.05 | −0.05 |
| PHASE_OK with FB 200 ps early, late, on time | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 |
| Lock sample delay after REF (ps) | 91 | 114 | 72 |
| Bias current (µA) | 10.26 | 8.59 | 13.11 |
| Supply at which the bias starts (V) | 0.55 | 0.51 | 0.57 |
| VCTRL error 100 ns after HOLD (mV) | 14.5 | 15.7 | 12.5 |
| Preset leakage with HOLD low (nA) | 0.09 | 0.90 | 0.16 |
| Power of pfd, cp, bias, bbpd, lockdet at 250 MHz (µW) | 90 | 65 | 106 |

The pump rows come from the bench's pump runs alone after the last change of the current measurement (down pulses alone); every other row comes from the full bench run at that corner on the same cells.

## Using the bench

Run `python3 benches/pfdcp/bench.py --corner tt --dir /work/runs/<folder>/tt` from the repository root. `pump_current(setup, icp)` returns the up and down currents at VCTRL = vdd/2 for the model fit. The bench takes about 7 minutes a corner on two processes.

Every deck ramps the supply from zero over 1 ns, because decks that started at full supply stopped with NaN at ff and −40 °C. The pump's replica loop needs up to 200 ns to settle from power-up, so the pump is measured after 200 ns, and a loop run must start it from a settled state or give it that long.
