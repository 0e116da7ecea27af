# Pump offset at the low-supply crossings

## What was seen

pump_offset is missed at both crossings with a 0.665 V supply that ran to the end. It is met at ff_rc_high. The figures come from the schematic, `python3 benches/pfdcp/bench.py --corner C --dir /work/runs/crossings/pfdcp_C`, with 20 seeds (numpy default_rng, seeds 1 to 20) of delvtrand with a 10 mV sigma on every transistor of bias, pfd, cp_amp, cp and bbpd.

| Crossing | Worst static offset | Worst seed | Seeds above 1 ps | Level of the worst mismatch in those seeds |
|---|---|---|---|---|
| ff_hot (FF, 0.665 V, 125 °C, passives 0.8) | 2.80 ps | 20 (+7.97% at 0.465 V) | 5 | 0.465 V in all 5 |
| ss_rc_low (SS, 0.665 V, 125 °C, passives 0.8) | 2.51 ps | 15 (−7.15% at 0.465 V) | 9 | 0.465 V in 8, 0.2 V in 1 |
| ff_rc_high (FF, 0.735 V, −40 °C, passives 1.2) | 0.765 ps | none above 1 ps | 0 | |

At ss_cold the bench stopped before its mismatch run (see "Pump bench operating point at the cold slow crossing").

## Cause

This is the same miss as at tt and ss, which stands in signoff/pending under pump_offset (3.36 ps at ss, 1.53 ps at tt). It is described in "Pump mismatch under threshold mismatch". At the ends of the control window the source (or the sink) and its cascode share less than 0.2 V, the cascode leaves saturation, and the replica amplifier's offset turns into a current mismatch through the pump's output conductance. The worst seeds sit at the window's top (0.465 V), 0.2 V below the supply. The two crossings at 125 °C miss the row and the cold one meets it, as ss misses it and ff meets it. The likely reason, not checked separately, is that the source and its cascode need more of that 0.2 V when heat lowers their mobility, which would make ff_hot (2.80 ps) worse than ff (0.87 ps) with the same transistors.

At ss_rc_low the pump without mismatch is also near its limit: pump_match is −1.94% against ±2%, with the replica loop leaving the dump node 11.6 mV below VCTRL at 0.2 V (sink at 0.131 V). The unit current there is 2.46 µA against 1.71 µA at ss_cold, because the bias resistor is 0.8 of nominal, so the sink needs more headroom.

## Proposed fix

The fix is the one already listed for the row: an auto-zeroed replica amplifier, whose offset does not come from device thresholds, or a control window that ends 0.25 V from the rails with the oscillator's bands moved to suit. Either must then be checked at ff_hot and ss_rc_low as well as at ss, because the crossings at 0.665 V and 125 °C are as hard on the pump as the ss corner. The pending entry for pump_offset should name both crossings with their figures.
