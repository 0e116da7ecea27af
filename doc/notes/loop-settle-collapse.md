# Settling run: collapsing step at switching edges

## What was seen

The settling run's first try at a 4 ps largest step stopped with "Timestep too small", and it was run again at 2.5 ps. At ff the 2.5 ps try stopped as well, and the run completed only at 1.8 ps, so the corner paid for three tries. Almost every time step sat at the largest step, so the step never rose between edges although the loop core is quiet for most of each reference cycle.

The operating point did not start the run from a defined state. With REF and FB low, the detector's flops and the arbiter's hold latch are each bistable, and the `.nodeset` on UP and DN steers only the first Newton iterations. In the settling run at tt (run folder /work/runs/loops/before_tt) UP and DN sat at 0.362 V and the arbiter's EARLY and do_late at 0.350 V, and in a short settling deck at ff EARLY and do_late sat at 0.3625 V. During gmin stepping ngspice named the internal drain node of the reset delay's MOS capacitor (xpfd.nncap, whose drain, source and bulk are all on VSS) as singular.

## Cause

The collapse was reproduced in short decks at ff, cut down step by step from the settling deck (schematic, run folder /work/runs/loops/probe). It needs neither the behavioural divider nor the logic: the detector alone, driven through the FB pad driver by a pulse source, collapses when its FB flop regenerates.

| Deck at ff | Largest step that collapsed | Largest step that ran |
|---|---|---|
| Detector and FB pad driver, REF held low | 3 ps | 2.5 ps (also 2 and 1.8 ps) |
| Loop core with REF and FB pulse sources | 4 ps | 2.5 ps |
| Settling deck with a stand-in band fit | 10 and 4 ps, at the first FB edge | 2.5 ps over 10 ns |

After the failed step the models do not converge again at any shorter step, down to 1e-23 s, so the failure cannot be recovered by ngspice's own step control. At a 10 ps largest step the FB ramp does not matter (ramps from 10 ps to 1 ns all collapse at the regeneration), nor do the tolerances (abstol, vntol, reltol), trtol (0.2 and 1), rshunt (1 TOhm and 1 GOhm), itl4 (50), the trapezoidal rule or backward Euler (maxord 1). The node that ngspice names in its message (xref_driver.mid or xfb_driver.mid) is not where the fault lies: a deck with a floating node elsewhere drew the same name. The cause inside the model was not found.

The switching of each reference cycle falls in three stretches of about 210 ps, measured at ff in the settling deck at a 2 ps step: the rising edges with the reset and the lock sampler (from 10 ps before the FB edge to 100 ps after the REF edge), the fall of FB with the arbiter and the lock sampler (from 490 to 700 ps after the FB edge), and the fall of REF (from 20 ps before to 190 ps after it). Outside them no node of the loop core moves faster than 2 V/ns.

## Fix

The run starts from the loop core's rest state. An operating point of the loop core alone, with REF and FB low, VCTRL at the preset and the latch outputs (UP, DN, EARLY) held low by sources, gives every node of the core. The settling run takes them as `.ic`, so its own operating point holds them. The holding sources must carry less than 2 µA, far below what an output driven the other way would take. They carry 0.36 nA at ff, 7.7 nA at tt and 0.14 µA at ss, where leakage is highest.

A pacing source, a PWL source on a bare resistor, puts a time point every 4 ps in a window about each of the three stretches. The windows are set from each rising reference edge: −200 to +150 ps, the fall of FB (1.5 oscillator cycles after its rise) −200 to +300 ps, and the fall of REF −50 to +250 ps. Each corner restarts the step small. In the settling run at ff (run folder /work/runs/loops/after_ff) the steps inside the windows averaged 0.89 ps and 99% of them were 2.05 ps or shorter, and between the windows the step rose to its 10 ps limit (9.0 ps on average). The run took 199 622 time points, 80% of them inside the windows. The run fails unless every feedback edge falls from −170 to +70 ps about its reference edge, so that the reset and the lock sampler after it also fall inside the first window.

The singular node warning on xpfd.nncap came with the metastable start and is gone. The settling deck's operating point still starts with dynamic gmin stepping, in which an internal node of one of the arbiter's FB devices is named singular, and it ends at the held rest state.
