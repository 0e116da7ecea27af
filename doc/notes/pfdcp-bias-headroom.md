# Bias current short by a third

## What was seen

The first bias gave 3.6 µA, then 6.4 µA after the reference device was widened, against 10 µA.

## Cause

The reference voltage sits on the source of the follower, and the PMOS mirror diode took 0.41 V, so the follower drain was only 20 mV above its source. The follower then ran in triode and the mirror copy was pushed out of saturation.

## Fix

The mirror is lvt with 8 fins, the follower and the reference device are slvt, and the resistor is 24 kΩ. The reference voltage is now about 0.27 V with 0.1 V left across the follower. The bias gives 10.26 µA at tt and starts by itself once a 1 µs supply ramp reaches 0.55 V.
