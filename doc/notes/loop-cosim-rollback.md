# Logic in the loop runs: co-simulation lost its state

## What was seen

The settling run first ran the accumulator and scaler RTL in ngspice's d_cosim (Icarus through ivlng), clocked by the behavioural feedback edge through an adc_bridge. The run stopped with "Timestep too small" at the first or second feedback edge. With a 5 ps maximum step it sometimes ran through, with 20 ps it never did. The same deck with the co-simulation replaced by XSPICE's own d_buffer and d_inverter models ran 40 ns at 20 ps without a fault. A Verilator build of the same wrapper (ngspice vlnggen) stopped the same way at the second edge. A file name with capitals in sim_args also failed quietly, because ngspice lowercases the deck.

## Cause

When the analog solver rejects a time step after an input event that came from an analog crossing, XSPICE backs up its event queue, but the co-simulated Verilog has already advanced and cannot. The analog and digital states then disagree and the step collapses.

## Fix

The logic that acts in a loop run (rtl/dsm.sv and rtl/scaler.sv under benches/loop/loop_logic.v, and the behavioural divider's counter in benches/loop/behave_logic.v) is synthesised by Yosys at the run's parameters and mapped to XSPICE primitives (d_and, d_xor, d_dff and so on) by kerfrac/xspice.py. Those models take part in the rollback. Each run synthesises its own netlist in its run folder. The bench reference generator is built from the same primitives.

An earlier fault of the same co-simulation is kept here for the record. Under ivlng, an output vector wider than 32 bits made ngspice stall at full CPU with no message, and a missing .vvp file made it hang after "Unable to open input file". Neither applies to the XSPICE netlists.
