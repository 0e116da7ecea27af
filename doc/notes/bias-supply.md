# Bias current over the supply

The bias sets the pump's 10 µA reference from the gate-source voltage of one device (nnref) across an ideal resistor (Rref), so the current scales as 1/rscale and Icp × R1 does not move with the resistor spread. The pump is the only block that takes it, through its reference diode on ISNK. The plan holds the current within ±3% over the supply's ±5% at every corner, and the start-up path must be off once current flows.

## Design

Three matched PMOS copies share one gate, vg. Npres feeds Rref, Npmirror feeds nnref through the diode nncas_ref, and Npdiode sets vg from the current of nninv, whose gate is nnref's drain side (x). When Npmirror gives more than nnref sinks, x rises, nninv pulls vg down and all three copies carry more, until Npres drives nnref's own gate-source voltage across Rref. Because Npres and Npmirror drain into va and x, which sit at fixed voltages, their source-drain voltages move together with VDD and their ratio holds. The output device nnout copies nnref, and its cascode nncas_out copies nncas_ref with its gate on x, so nnout's drain sits at nr while ISNK moves with VDD.

| Device | Size | Why |
|---|---|---|
| Npdiode, Npres, Npmirror | pmos_lvt, 40 nm, 8 fins | matched copies, at least 0.27 V from source to drain at 0.665 V |
| Nninv | nmos_rvt, 40 nm, 8 fins | its threshold above the slvt diode's puts nr at 0.146 to 0.165 V at every corner and crossing |
| Nncas_ref, Nncas_out | nmos_slvt, 20 nm, 8 fins | low gate-source voltage, so the output cascode keeps at least 0.1 V at 0.665 V |
| Nnref, Nnout | nmos_slvt, 40 nm, 3 fins | sets the reference voltage, about 0.28 V at tt |
| Rref | 27.3 kΩ × rscale | 10.27 µA at tt and 0.700 V |
| Cx | 200 fF × cscale on x | dominant pole of the loop |
| Rsense | 100 kΩ × rscale | pulls the sense node s up |
| Nnsense | nmos_slvt, 40 nm, 8 fins | pulls s down once va rises |
| Nnstart | nmos_rvt, 40 nm, 1 fin | start-up kick on vg |

With no current, va is low, Rsense holds s at VDD and Nnstart pulls vg down, which turns on the copies. Once va rises, Nnsense pulls s down to 14 to 20 mV and Nnstart is off. Its leakage adds only to the current of Npdiode, which the loop takes back out of nninv, so it does not reach the reference at all. A start-up device left on at 7 to 15% of the reference (a 1-fin sense against 100 kΩ, by hand) changed the current by under 1% and its spread over the supply by under 0.4 points. Rsense draws 5.5 to 9.2 µA from the supply while the bias runs, so the bias takes about 50 µA in all, 35 µW at tt, inside its 0.1 mW.

## Results

The pump bench sweeps the supply from 0.665 to 0.735 V in 1 µs after a start from zero, at the corner's process, temperature and rscale, with the pump's reference diode as the load, and reads the current into the pump and the start-up device's drain current at 15 points. bias_supply_pct is the largest change from the current at 0.700 V and bias_startup_pct the largest start-up current as a share of the current at the same point (kerfrac/bias_figures.py). A 10 ps step back to 0.665 V at the end must leave the current within 0.2% of its swept value, with less than 0.2% peak to peak over the last 20 ns.

| Corner | Spread before (%) | Spread after (%) | Start-up share before (%) | Start-up share after (%) | Current at the corner's supply, before and after (µA) |
|---|---|---|---|---|---|
| tt | 4.28 | 0.48 | 1.64 | 0.00006 | 10.255, 10.267 |
| ss | 8.39 | 0.62 | 10.95 | 0.0025 | 8.591, 8.275 |
| ff | 3.81 | 0.37 | 0.095 | 0.000001 | 13.114, 12.964 |
| ss_cold | 6.05 | 0.46 | 0.017 | 0.000002 | 8.203, 9.142 |
| ff_hot | 10.28 | 0.52 | 17.4 | 0.0043 | 13.114, 11.491 |
| ss_rc_low | 8.28 | 1.69 | 2.60 | 0.0013 | 12.018, 14.909 |
| ff_rc_high | 3.26 | 0.24 | 0.88 | 0.000001 | 8.436, 7.820 |

All figures are from the schematic. The after figures at tt, ss and ff come from `signoff sim signoff/kerfrac.toml pfdcp --corner CORNER` at commit 6e78805 (logs in /work/runs/bias, after_CORNER.log, and at tt again at commit 3754fb4 with the same figures, final_tt.log), and at the crossings from the same two bias cases run by hand in /work/runs/bias/scratch. The before figures are the old bias run through the same case by hand in /work/runs/bias/scratch (old_supply_CORNER), with the settling check reported instead of enforced, because the old bias was still 0.2% (tt) and 0.6% (ff) away 50 ns after the step. The old bias moved 16.6% over the whole range at ss and 20.6% at ff_hot, the review's figures, which are about twice the change from 0.700 V given here.

## What was seen in the old bias

The old bias was a follower loop: nnfollow forced nnref's gate-source voltage across Rref, a PMOS diode and mirror returned that current to nnref, and nnout copied nnref into the pump. Swept by hand from 0.665 to 0.735 V, its output rose 8.6% at tt, 16.6% at ss and 20.6% at ff_hot, while va, and with it the resistor's current, rose 1.4%, 3.9% and 5.2%. Two causes dominated. nnout sat at ISNK, 0.30 to 0.38 V and moving one for one with VDD, against 0.43 to 0.48 V on nnref, and at 40 nm the copy follows its drain voltage. The start-up diode npstart saw only VDD − vb, about 0.2 to 0.3 V, so at 125 °C it passed 0.36 to 2.75 µA into nnref, which nnout copied, and that leakage rose exponentially with VDD and raised va with it.

## Attempts

A cascoded NMOS mirror on the old loop (nncas_ref as a diode above nnref and nncas_out above nnout, both with their gates on vb) matched the two drains and brought the change from 0.700 V to 3.0%, 2.9% and 3.2% at tt, ss and ff. What was left came from the PMOS mirror, whose copy drains into vb (VDD − vb from 0.19 to 0.26 V) while its diode sees its own gate-source voltage. A wider follower, which lowers vb, gave 2.2%. A longer PMOS pair was worse (9.3% at ff with 100 nm, 40% with 200 nm), because it ran the follower out of headroom at 0.665 V, and there is no room for a PMOS cascode above vb at that supply.

The present loop takes the diode out of the reference path: the PMOS diode carries only the current of nninv, and the two copies that matter drain into fixed voltages. With nnref at 4 fins, as in the old bias, it held 0.7% at tt, ss and ff and 1.8% at the crossings, but the current at ss was 5.3% lower than at tt in units of 1/rscale, against 0.5% higher before. The old bias looked flat only because its start-up leakage added 11% at tt and 125 °C and its supply slope moved each corner's figure. With 2 fins the corners' ratios matched the old ones within 3.5%, but at ss_rc_low nnref ran into triode (va 0.42 V against 0.17 V on its drain with 32 kΩ), and with 30 kΩ the current more than doubled. 3 fins is the compromise: the current at ss is 3.3% below tt and at ff 1.0% above, in units of 1/rscale, and the supply spread at the crossings stays within 1.7%. In the pump bench the unit current times R1 (6 kΩ × rscale) at the chosen code is 14.08, 13.62 and 14.06 mV at tt, ss and ff, against 14.06, 14.10 and 14.22 mV with the old bias. At the crossings the current moves further from the old bias's, by +11% at ss_cold, −12% at ff_hot, +24% at ss_rc_low and −7% at ff_rc_high. The old figures there carried the start-up leakage (hot) and the output's supply slope (at 0.665 V), while the new current follows nnref's gate-source voltage, which falls with heat, and at ss_rc_low nnref is further into moderate inversion.

## Failures on the way

The first version of the present loop had no Cx. It oscillated at every corner tried, 67 µA peak to peak at tt after starting from its operating point with a 5 ps step, while the sweeps at a 2 ns step showed steady currents, because that step cannot follow the oscillation. The loop has three gain stages (x, vg and va). A kick of 0.5 µA into va rang with 20 fF on x (undershoot to 2.7 times the final change at ff) and with 50 fF (1.5 times), and settled without overshoot at 100 fF (3% at ff) and 200 fF. 500 fF was slow to settle at ss. The step at the end of the bench's sweep checks that the current settles. By hand at tt and ff, the bias with 20 fF fails that check (1.3 and 6.9 µA peak to peak 30 ns after the step), and without Cx the sweep's step collapses down to 0.5 ns as the bias starts.

At ss_cold and ff_rc_high (cscale 1.2, −40 °C) the supply ramp collapsed its 2 ns step at about 0.6 µs, when the loop snaps on: until va reaches a few times kT/q, the path from x through nninv and npmirror back to x has more gain than the path through Rref, so the start is regenerative. Moving the sense to x, a weaker start-up device (100 and 200 nm) and a capacitor on vg did not help. A 1 ns step ran at every corner and crossing with the same figures, so both supply ramps of the pump bench (bias_start and bias_supply) start at 2 ns and rerun at 1 ns and 0.5 ns after a collapse.

The first pump bench run of this loop at ff stopped at the seeded pump decks, which hold three biases and three pumps with every device's threshold drawn: seed 1 needed the bench's shunt, and seed 2 found no operating point even with it (run /work/runs/bias/after_ff_failed.log, commit fe1c41d). The model returned NaN on a node of the bench's drivers. An operating point of those decks alone, by hand for seeds 1 to 20 at ff, failed for 6 seeds with Rsense at 2 MΩ and a 1-fin sense device, and for 1 (seed 17) with the old bias padded to the same device count. Removing the start-up, the output cascode, degenerating nninv and a 100 MΩ resistor on x did not help. With Rsense at 100 kΩ every seed converged, and the sense device became 8 fins so that it still pulls s low against 9.2 µA. With that, seeds 1 to 20 converge at tt, ss, ff, ff_hot, ss_rc_low and ff_rc_high, and 18 of 20 at ss_cold, where the pump bench's operating point already fails with the old bias ("Pump bench operating point at the cold slow crossing"). The stiffer sense node also removed the 2 ns collapse of the supply ramps at ss_cold, so only ff_rc_high's bias_start still reruns at 1 ns.

## Pump bench rows before and after

The pump bench ran at each corner before the change (commit ad3660e, in a copy under /work/runs/bias/before_tree) and after it (commit 6e78805), one corner at a time, ss and ff first. Every figure is from the schematic.

| Row (figure) | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| ref_spur (ref_spur_dbc) | −94.51, −94.60 | −91.84, −93.07 | −87.37, −86.88 |
| pump_match (mismatch_pct) | 0.3451, 0.3448 | 0.4273, 0.4636 | 0.9734, 0.9753 |
| reset_pulse (reset_pulse_ps) | 32.782, 32.782 | 39.682, 39.681 | 28.305, 28.073 |
| detector_range (late_pump_ns) | 3.5013, 3.5013 | 3.5016, 3.5016 | 3.5010, 3.5009 |
| lock_window_on_time, early, late | 0, 0, 0 both | 0, 0, 0 both | 0, 0, 0 both |
| pump_off (cp_off_na) | 60.37, 60.37 | 113.47, 113.79 | 27.67, 27.69 |
| vset_error_mv, vset_leak_na | 14.571, 0.0916 both | 15.755, 0.898 both | 12.661, 0.154 both |
| pump_offset (offset_ps) | 1.530, 0.930 | 3.444, 2.543 | 0.867, 0.589 |
| arbiter_offset (arbiter_offset_ps) | 0.223, 0.210 | 0.385, 0.218 | 0.149, 0.088 |
| Up current at the chosen ICP (µA) | 9.375, 9.386 | 9.792, 9.461 | 11.853, 11.719 |
| Power of pfd, cp, bias, bbpd, lockdet (µW) | 48.9, 60.3 | 42.7, 50.4 | 64.7, 79.4 |
| ngspice CPU of the bench (s) | 198, 178 | 190, 180 | 207, 185 |

At tt no row moved beyond the last digits. At ss the bias current is 3.7% lower, so the pump's current is 3.4% lower and pump_match moved from 0.427% to 0.464%, which is the design's change and not the solver's. ref_spur moved by 1.2 dB at ss and 0.5 dB at ff, inside the 3 dB that the lock run's step alone moves it at this level (Detector, pump, filter, bias, preset, arbiter and lock sampler, Reference spur). At ff the detector run collapsed its 2 ps step with the new bias and ran at 1 ps, and reset_pulse moved from 28.305 to 28.073 ps. The same deck with the old bias at 1 ps, by hand, gives 28.073 ps, so that move is the step's.

The two offset rows moved because every threshold draw moved. The mismatch run draws one offset per transistor in the order of the netlist, and the bias comes first, so its four added devices shift the draw of every device after it by four places. A control run at ss with the old bias padded by four unconnected devices (/work/runs/bias/control_tree, marked there as a test copy) gave arbiter_offset 0.218 ps and offset_ps 2.532 ps, against 0.218 and 2.543 ps with the new bias, so those moves come from the new draws, not from the bias. Both rows are still missed and listed as pending. The power rose by 11 µW at tt: one more 10 µA branch and the sense resistor's 7 µA.

The new supply case costs about 1 s of CPU a corner (0.7 to 1.2 s by hand). The bench's CPU fell by 10 to 20 s a corner between the runs, which is the machine's load, not the change.

## Other benches

The loop, model and spur benches also take the bias and have not run with it. The loop bench's operating point at rest (detector_rest, the loop core with the bias), tried by hand at ICP 4 and 2, converges at every corner and crossing but ss_cold, where the old bias also fails one of the two cases. The model and spur benches take the pump current through the pump bench's own pump run, which converged at every corner and crossing.
