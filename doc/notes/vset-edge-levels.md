# Preset edge levels

The preset can hold VCTRL at the bottom or the top of the control window (0.2 V to VDD − 0.2 V) as well as at vdd/2. The control logic uses the edge levels to count a band's frequency at the die's present conditions and so decide whether the band reaches a new target. HOLD_LOW sets 0.3 × VDD and HOLD_HIGH sets 0.7 × VDD. At 0.665 V these are 0.1995 V and 0.4655 V, the window's ends, and at higher supplies they lie inside the window. Only one hold may be high at a time.

| Port | Direction | Function |
|---|---|---|
| HOLD | in | VCTRL to vdd/2 while high |
| HOLD_HIGH | in | VCTRL to 0.7 × VDD while high |
| HOLD_LOW | in | VCTRL to 0.3 × VDD while high |
| VCTRL | inout | Control node, with the filter on it |
| VDD, VSS | supply | |

## Design

Each edge level has its own 800 Ω divider and one pass device. The low level passes through a 52-fin lvt NMOS and the high level through a 72-fin lvt PMOS. With 0.49 V of gate drive these give about 140 Ω and 150 Ω, and the divider adds 170 Ω, so VCTRL sees about 310 Ω, close to the mid level's 320 Ω. The level then settles through the filter's R1 and C1 at the same rate as the mid level does.

The divider's switch sits in the short leg, at VSS for the low level and at VDD for the high level, and its resistance is taken out of the resistor next to it. The switches are 112-fin lvt NMOS and 160-fin lvt PMOS, about 50 Ω and 45 Ω, a fifth of the leg as in the mid level's dividers. A larger share moves the level further when the switch and the resistors spread apart. They are lvt rather than slvt because the slvt switches drew about five times the off current at ss and 125 °C. The resistors (192 Ω and 195 Ω) put both levels within 0.4 mV of their targets at tt.

With its hold low, each divider is open and its node is pulled to the far rail (VDD for the NMOS pass, VSS for the PMOS pass), as the mid level's halves are. Each edge pass is then 0.2 V or more past off at any VCTRL in the window. HOLD_LOW is buffered by two inverters, as HOLD is. HOLD_HIGH needs only the active-low signal, so it has one inverter, which drives the PMOS switch and pass directly. The switch gates settle within 0.4 ns of the hold at every corner.

## Spread over corners

At ss the switches' resistance rises more than the resistors', so both levels move into the window (low +5.1 mV, high −8.5 mV). At ff they move outward by 1.8 mV and 3.4 mV, but at 0.735 V the targets are 20 mV inside the window. The 100 ns settling error from the far rail also points into the window at every corner, so a count taken then never sees VCTRL beyond the window.

The static levels at the crossings show the same dependence on how the switches spread against the resistors. At ss_cold the levels lie 2.4 mV below the window's bottom and 1.7 mV above its top. At ss_rc_low they lie 21 mV and 25 mV inside the window. At ff_rc_high (0.735 V) they are 12 mV from their targets and stay inside the window.

## Leakage

Each new pass leaks as much per fin as the mid level's halves, but the cell now has 124 more pass fins on VCTRL. At the top of the window at ss the leakage rose from 0.90 nA to 2.22 nA, of which the high pass carries 1.26 nA and the mid level's PMOS half 0.84 nA. In lock the leak is balanced by a static phase offset, so this matters only where the loop locks near the top of the window. With VCTRL at 0.349 V at ss the cell leaks 0.10 nA, against 0.04 nA before. With all holds low the cell draws 3.3 µA of supply at ss (2.1 µA before).

## Results

Every figure is from the schematic. The cell figures come from hand decks in /work/runs/i26/vset (figures.py, leak_split.py, leak_lock.py and crossings.py, one folder per corner: hand_tt, hand_ss, hand_ff and hand_ss_cold, hand_ff_hot, hand_ss_rc_low, hand_ff_rc_high). The static level is the operating point with one hold high and nothing else on VCTRL. The settling error is VCTRL less its target 100 ns after the hold rises from a bench driver, with the filter on VCTRL and VCTRL and C1 started at the far rail, as in the pump bench. The figures before the change come from the same decks with the previous cell (leak_orig.py, idle_orig.py).

| Figure | tt | ss | ff |
|---|---|---|---|
| Mid level (V), error (mV) | 0.3541, +4.13 | 0.3354, +2.86 | 0.3727, +5.25 |
| Low level (V), error from 0.3 × VDD (mV) | 0.2101, +0.06 | 0.2046, +5.07 | 0.2187, −1.77 |
| High level (V), error from 0.7 × VDD (mV) | 0.4896, −0.38 | 0.4570, −8.52 | 0.5179, +3.44 |
| Output resistance at mid, low, high (Ω) | 320, 304, 318 | 423, 407, 443 | 235, 229, 230 |
| Error 100 ns after HOLD, from ground, from vdd (mV) | −6.52, +14.57 | −10.10, +15.76 | −2.40, +12.66 |
| Error 100 ns after HOLD_LOW, from vdd (mV) | +14.25 | +22.80 | +8.60 |
| Error 100 ns after HOLD_HIGH, from ground (mV) | −15.29 | −27.91 | −7.04 |
| Leakage, all holds low, VCTRL 0.2 V (nA) | 0.0030 | 0.706 | 0.0041 |
| Leakage, all holds low, VCTRL VDD − 0.2 V (nA) | 0.192 | 2.22 | 0.322 |
| Leakage at both ends, previous cell (nA) | 0.0014, 0.092 | 0.338, 0.899 | 0.0020, 0.154 |
| Supply with HOLD, HOLD_LOW, HOLD_HIGH high (mA) | 1.134, 0.875, 0.874 | 0.875, 0.688, 0.682 | 1.502, 1.152, 1.156 |
| Supply with all holds low (nA) | 182 | 3304 | 12 |

| Crossing | Low level (V), error (mV) | High level (V), error (mV) |
|---|---|---|
| ss_cold, 0.665 V | 0.1976, −1.89 | 0.4667, +1.21 |
| ff_hot, 0.665 V | 0.2061, +6.62 | 0.4592, −6.33 |
| ss_rc_low, 0.665 V | 0.2214, +21.89 | 0.4396, −25.90 |
| ff_rc_high, 0.735 V | 0.2086, −11.91 | 0.5268, +12.34 |

## Pump bench

The pump bench measures the settling error of each level from its far rail (the mid level from both rails) and reports the worst as vset_error_mv. It reports the worst absolute static level error of the three holds, with no filter on VCTRL, as vset_level_error_mv. vset_leak_na is the whole cell with all three holds low at 0.2 V and VDD − 0.2 V. At tt (`python3 benches/pfdcp/bench.py --corner tt --dir /work/runs/i26/vset/pfdcp_tt`) these gave −15.29 mV, 4.13 mV (the mid level) and 0.192 nA, and every other row passed except pump_offset, which is listed as pending. The bench took 224.5 s of ngspice CPU. Its six preset decks, run alone at tt (/work/runs/i26/vset/bench_vset_tt), took 17.7 s, of which the two new settling decks and the static level deck took 8.8 s.

The mismatch run draws one threshold offset per transistor in netlist order, and vset comes ahead of bbpd and the pump. Its ten new devices therefore change the draws of the arbiter and the pump, so offset_ps and arbiter_offset_ps cannot be compared one to one with runs of the previous cell.
