# Input checks of the shared figure code

Every bench takes its figures through kerfrac.measure, kerfrac.waves and kerfrac.bench, and the logic of a loop run through kerfrac.xspice. These functions refuse input that would let a figure pass without the run having done what its row says (Design review, Review of the first loop, L-7). A refusal raises ValueError, BenchError or SynthesisError, and run_main turns each of them into an error line and exit code 1.

## What each function refuses

| Function | Refused input |
|---|---|
| measure (every function) | NaN, an infinity, strings, None, complex values, fewer points than the function needs, time or edges that do not increase |
| measure.phase_errors | a REF edge with no FB edge nearer than half the median reference period, and two REF edges that pair with the same FB edge (a doubled REF edge) |
| measure.worst | an empty list or mapping, NaN, an infinity, a single number instead of a collection |
| waves.read | a missing or empty file, a file without a header line, repeated vector names, a row with the wrong number of fields or a value that does not parse, NaN or an infinity, a scale that does not increase, fewer rows than asked for, a missing vector, and a file whose last row has no line end |
| bench.check_log | an empty log, a non-zero exit code, and any line that reports an error, a failed measurement (`Error: measure ...` and the meas line ending in `failed!`), a collapsed time step, an aborted or interrupted run, a deck that ran no simulation, or a vector that is not available |
| bench.report | anything but one finite real number |
| bench.Setup | an unknown corner, and a missing or garbled SIGNOFF_ variable under signoff |
| Setup.run | a named output that the run did not write |
| bench.run_main | a main that returns a non-zero code |
| xspice.synthesise | a Yosys run that fails or writes no netlist |
| xspice.netlist | an unreadable netlist, a missing top module, a port name the module does not have, a bus of the wrong width, an inout port, an undriven or unknown net, a net with two drivers, and a cell with no XSPICE primitive |

## Outputs of a run

Setup.run deletes the files given in `outputs` and every file named on a `wrdata` line of the deck before ngspice starts, so a failed run can never leave an older file to be read. Give every waveform file the bench reads in `outputs`, so that a run which writes none of it fails at once.

A wrdata file cut short inside its last number still parses, so waves.read refuses a file whose last row has no line end. A file that ends cleanly but early is still read, so your bench must compare the last time point with the stop time of its run.

## The accumulator bench

The accumulator bench deletes its image and logs before it builds, refuses a simulation output with a garbled, repeated, reordered or missing line, a second start line or anything after the done line, and requires that the run start from the reset state, that 2048 cycles were enabled and that at least one cycle saturated the residue. Residues of F = 3277 stay below 7282 over the 2048 cycles, so the LMS range alone (gain words up to 2304) never reaches the code limit of 127, and one stretch of the run uses the full-scale gain word 4095.
