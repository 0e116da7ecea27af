# Power run: a reference edge before the first feedback edge

## What was seen

The loop bench at tt (`signoff sim signoff/kerfrac.toml loop --corner tt`, schematic) stopped with "power: REF edge at 4.34554e-10 s follows no FB edge within 1e-10 s", so power_mw was not printed and the bench exited with an error. The settling and transistor runs finished and printed their figures. The same error came at commit 8f099bf, with the pump at ICP 3 chosen from the corner's simulated gain, and on the ICP table's branch, with ICP 4 from the table, at the same instant to within 10 fs. The pump current therefore plays no part.

## Cause

The power run has no feedback edge in its preset run to align the start to ("no feedback edge to align it to"), so it starts from the preset's state at 3.6 ns, where FB is high (0.680 V at the start, against 0.267 V in the transistor run, which is aligned to an edge). REF rises at 0.435 ns, 0.135 ns after the generator is armed, and the first FB edge comes at 3.783 ns. From then on REF answers each FB edge 25 to 26 ps after it, as it should. The reference generator, which answers the first two feedback edges before its own ring takes over (commit 4ef036c), seems to take FB's high level at the start as an edge. The check in kerfrac.loop_figures.followed_edges refuses such a REF edge, as intended.

## Fix or attempts

None in this change, which touched only the ICP choice in the loop bench. The power run must start with FB low, from a start state taken at a feedback edge as the transistor run's is, or the generator must ignore a level that was already high when it was armed. The power row stays unmeasured at tt until then.
