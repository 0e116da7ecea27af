# Converter code clock and reset

## What was seen

The code register was clocked by the trailing edge of stage 6's late output, and each unit reset through two series 3-fin devices as soon as both its inputs fell. In the whole-loop transistor run at ss (N = 15 + 2592/8192, 3.83 GHz) the converter passed two feedback edges and then none. With phase3's new two-period pulses, a 4 GHz train at ss, RANGE 0, with pulses 2 ns apart still gave doubled and misplaced FB edges. Stage 6's late output fell back 1.26 to 1.39 ns after P1 fell, while the code was loaded 0.24 ns after it. The stage 6 late ramp was still at 0.66 V when the next P0 came.

## Cause

A lost pulse leaves the last stage without a trailing edge, so the code register gets no clock and the code freezes. Each unit's trailing edge also followed its inputs' trailing edges through a slow reset, about 200 ps a stage at ss, so the late chain stayed busy long after P1 fell. The code changed under active multiplexer inputs, and the ramps were not empty when the next pulse came.

## Fix

The units no longer reset from their inputs. Each ramp holds its charge, so every unit output stays low once it has fired, and all 18 ramps are emptied together by one reset pulse (do_reset). The code clock and the reset come from P1's trailing edge, which comes every cycle whether or not a pulse got through. A delay line of four 1-fin inverters with 5 fF steps (about 0.5 ns at ss) lets the late unit of stage 6 fire first. The code latches and the reset start on the same edge, and the reset lasts past the code change, so a multiplexer that moves during the reset only feeds a ramp that is held at ground.

| Stage | Reset device |
|---|---|
| 1 | 24 fins |
| 2 | 12 fins |
| 3 to 6 | 8 fins, twice both 2-fin charging devices together |

Stages 3 to 6 first had 4-fin reset devices and a reset pulse set by 3 fF steps. At ff (−40 °C) the reset and the two charging devices of a stage 6 unit, still driven by stage 5, held the ramp at 0.30 V, above the Schmitt trigger's falling trip. The pulse ended before stage 5 went idle, stage 6 charged again, and FB stayed high for the whole run. With 8 fins and 5 fF steps each reset device clearly outruns its charging devices.

A pulse leaves phase3 two periods wide, so the reset comes about 3T + 0.5 ns after P0 at ss. At 2 GHz that is 2.0 ns, inside the shortest acquisition FBCLK period of 2.4 ns.

Because the outputs no longer follow their inputs' trailing edges, the pulse keeps its width through all six stages. The least input width is now the time a stage 1 unit needs its inputs high to fire, which is the figure stated at the top of dtc.sp.

With the fix, the same ss train with pulses 2.4 to 2.5 ns apart gave every FB edge once, and repeated codes gave delays within 0.1 ps of each other (schematic, converter bench at ss, RANGE 0, 2 and 4 GHz).

## Later change

The delay line from P1's trailing edge and the NOR pulse generator were replaced by a replica of the late path, because at the top band the generator made no pulse in the code clock's short low phase and the fixed delay no longer covered the latency (see the note "Converter at the top band"). The code still loads and the reset still starts on one edge that comes every cycle.
