# Oscillator range at the ff floor

## Seen

An early ring had a fixed tail leg as strong as half its control leg and band capacitors 0.4 times its unit size. At ff, band 0 with VCTRL at 0.2 V ran at 3.45 GHz against a limit of 2.0 GHz, while band 15 at ss with VCTRL at 0.465 V ran at 6.46 GHz. The ff floor was 2.28 times the ss floor, so the bands would have needed about 4.6:1 of tuning within one corner.

## Cause

At VCTRL = 0.2 V the tail current is almost all fixed leg, whose gate sits at vdd. That leg is fastest at ff (0.735 V, −40 °C), while the control leg is in weak inversion at 0.2 V and is slowest when cold. The switched capacitors scale with cscale, which adds a factor of 1.5 between ff and ss in the bands that use them.

## Fix

The fixed leg now carries a smaller share of the tail (82 fins against 132 fins of control leg), so the cold, weak control leg sets more of the ff floor. The capacitor unit grew to 0.6 of the ring's unit size, and the whole ring was scaled to reach about 7 mW at 4 GHz. Band 0 at ff and 0.2 V now runs at 1.57 GHz, and band 15 at ss and 0.465 V at 5.5 GHz. The price is a wider band, about 35% over the ss window and 46 to 53% over the tt window, which the loop must take as a higher oscillator gain.
