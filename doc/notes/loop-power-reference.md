# Power run: a reference edge before the first feedback edge

## What was seen

The loop bench at tt (`signoff sim signoff/kerfrac.toml loop --corner tt`, schematic) stopped with "power: REF edge at 4.34554e-10 s follows no FB edge within 1e-10 s", so power_mw was not printed and the bench exited with an error. The settling and transistor runs finished and printed their figures. The same error came at commit 8f099bf, with the pump at ICP 3 chosen from the corner's simulated gain, and on the ICP table's branch, with ICP 4 from the table, at the same instant to within 10 fs. The pump current therefore plays no part.

## Cause

The power run has no feedback edge in its preset run to align the start to ("no feedback edge to align it to"), so it starts from the preset's state at 3.6 ns, where FB is high (0.680 V at the start, against 0.267 V in the transistor run, which is aligned to an edge). REF rises at 0.435 ns, 0.135 ns after the generator is armed, and the first FB edge comes at 3.783 ns. From then on REF answers each FB edge 25 to 26 ps after it, as it should. The reference generator, which answers the first two feedback edges before its own ring takes over (commit 4ef036c), seems to take FB's high level at the start as an edge. The check in kerfrac.loop_figures.followed_edges refuses such a REF edge, as intended.

## Fix

The generator took FB's level as an edge because its follower was an AND of FB with the armed signal, so an FB already high when the generator was armed made a REF edge at once. Each counted feedback edge is now answered by a REF pulse of 0.5 ns started by that edge's own counter flop, so only a rising edge after arming counts. The preset run is also run again with its last level held one reference period (4 ns) longer when no feedback edge falls in a steady part, so the power run, like the transistor run, starts 1 ns before a feedback edge with FB low and never with an edge before the generator is armed.

The power run at tt with both changes (scratch driver of "Transistor run: sign of the pump's correction", run folder /work/runs/sign/f2_power, schematic, ICP from the benches' old rule because the table was not yet merged) ran its preset twice, the second time to 7.6 ns, and started 1.0 ns before a feedback edge. REF answered the first two feedback edges 27.4 ps after each. The run had 0 count errors, phase errors of −13.2 to −14.2 ps, a frequency 0.007% below 4.0 GHz, and 7.21 mW of power. Its analysis first stopped on the check of the code's timing, which needs a change of MOD or code and has none in an integer run; that check now runs only when the logic's outputs change, and a fractional run without a change fails. The waveform of that run was analysed again with the changed code.
