# Pump replica loop

The pump has one amplifier (cp_amp). Between pulses the source and the sink both flow into the dump node, and the amplifier moves the source gate (vbp) until that node sits at VCTRL, so the source equals the sink at the present VCTRL and the dump node needs no buffer.

## Ringing

The first loop rang with a period of about 7 ns and had not settled after 60 ns. The loop holds two integrators (vbp and the dump capacitor). A 2 kΩ resistor in series with the 2 pF dump capacitor adds a zero below crossover, and the capacitor on vbp was cut to 30 fF, which moves crossover well above that zero. The loop now settles without ringing.

## Headroom at the top of the window

With a current-source tail and a 40 nm source, the mismatch at ss was 12% at VCTRL = vdd − 0.2 V and the dump node took over 100 ns to settle. The tail source had no headroom left and the up source was in triode, so the loop gain collapsed. The tail is now a resistor (its current falls to about a third at the top of the window), the source and the sink are 100 nm long, and all four switches have 8 fins. The mismatch at ss is now within 0.2% at the top of the window.

## Start-up

From power-up the dump node charges from zero, and the source soon runs in triode with vbp near VSS. The loop gain is then small and the dump node creeps towards VCTRL. With 5 pF this took more than 200 ns at ss with VCTRL at vdd − 0.2 V. With 2 pF and 30 fF on vbp the loop settles within 200 ns at every corner. A loop run must start the pump from a settled state or give it that long.

## Offset at the bottom of the window

At VCTRL = 0.2 V the tail current is largest and the mirror's balanced output sits above the vbp that the source needs, so the amplifier holds the dump node about 13 mV below VCTRL at ss. With 4 load fins this gave −1.8% mismatch at ss. With 8 load fins the balanced output moves down and the mismatch is −0.5%.

## Pulse length

The dump node steps by the pump current times the series resistor when an up pulse runs alone, and the loop raises the source current within the pulse (about 20% over 1 ns at ff, 8% over 200 ps at tt). Pulses in lock overlap and leave the dump node alone, and the phase error in lock is a few picoseconds, so this matters only during acquisition. The bench reads the mismatch from overlapping pulses and the current from down pulses alone (100 ps and 200 ps), which do not disturb the source.
