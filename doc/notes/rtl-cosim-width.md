# Co-simulation output width

## What was seen

The behavioural divider wrapper (benches/loop/cosim_behave.v) first had a single 36-bit output vector, {ARM, S[15:0], CODE[6:0], MOD[4:0], RESIDUE[6:0]}. Run under ngspice 45 through d_cosim and ivlng, the transient stopped advancing at the first change of an output and ran at full CPU with no message. The same deck with the 12-bit accumulator wrapper (cosim_loop.v) ran normally.

## Cause

The stall follows the width of the output port, not the logic behind it. A four-line test module with a 32-bit output ran to the end, while the same module with a 33-bit output stalled as soon as any bit from 4 to 31 changed. Bits 0 to 3 and 32 to 35 of a 36-bit port changed without harm. A stack trace of the stalled process showed ngspice's main thread spinning in ivlng's `step()` while the VVP thread waited in its time-advance callback. The fault is in the ivlng bridge of this installation. Its source was not examined.

## Fix

The wrapper now has one input vector and two output vectors of 17 and 19 bits:

| Port | Bits, MSB first |
|---|---|
| in_bits[2:0] | RST_N, FB, FB2 |
| count_bits[16:0] | ARM, S[15:0] |
| code_bits[18:0] | CODE[6:0], MOD[4:0], RESIDUE[6:0] |

Icarus keeps the declared port order, so the A-device's output list is count_bits MSB first followed by code_bits MSB first (see benches/loop/cosim_check.sp). Keep every d_cosim port at 32 bits or fewer. Note that Verilator's vlnggen reorders ports, so the two-vector form is meant for ivlng only.

## Check

benches/loop/cosim_check.sp runs the wrapper with 20 ps adc and dac bridges for 20 FB cycles at N = 15, F = 2592, GAIN = 2304 and S0 = 65500. It compares S, CODE, MOD, RESIDUE and ARM with a step-by-step model at three points of each cycle (after FB, while FB2 is high, after FB2 falls) and in reset, and prints `cosim_errors = 0`. A wrapper built with the wrong gain, or with ARM inverted, gives 56 and 59 errors.
