# Detector, pump, filter, bias and preset status

The detector (analog/pfd.sp), pump (analog/cp.sp with its leaf analog/cp_amp.sp), filter (analog/lf.sp), bias (analog/bias.sp) and preset (analog/vset.sp) are ready on transistors for the first closed loop, and so are the arbiter (analog/bbpd.sp) and the lock sampler (analog/lockdet.sp). cp is the only parent, and every other cell is a leaf. The figures below come from the schematic with benches/pfdcp/bench.py at tt: the pump gives 17.54 µA up and 17.55 µA down at ICP 6 and VCTRL = vdd/2, with a worst mismatch of +0.31% over 0.2 V to vdd − 0.2 V and 5 nA into VCTRL with EN low. The reset pulse is 31.7 ps (38.0 ps at ss, 27.3 ps at ff). The bias sinks 10.26 µA and starts by itself on a 1 µs supply ramp once VDD reaches 0.55 V. The preset brings VCTRL within 14.5 mV of vdd/2 100 ns after HOLD rises from either rail with the filter attached, and leaks below 1 nA with HOLD low at every corner. The pump's replica loop needs up to 200 ns after power-up to settle, so a loop run must start it from a settled state or wait that long. The full table for tt, ss and ff is in pfdcp-design.md.
