# Transistor run: code and modulus at the constraints' budget

The flow constrains RESIDUE and MOD to settle 100 ps before FBCLK's falling edge, which the constraints put 500 ps after its rising edge (two oscillator periods at 4.0 GHz), so the routed logic may take up to 400 ps after FBCLK to change them (the note "Logic layout flow", and the constraints in flow/). The whole-loop transistor run used to take both from the synthesised logic mapped to digital primitives, which answers FBCLK in about 35 ps (the bridge, a 20 ps flop, gates of 1 ps and half the 20 ps dac edge), so the run never showed that the converter and the divider work with the code as late as the flow allows.

## Change

The run now holds every MOD and code bit back by 400 ps less 35 ps with a digital delay between the logic and the dac bridges, so each bit crosses mid-supply at the budget. The budget is read from the constraints file itself (kerfrac.flow_reports.code_budget_ps, with tests), so the run follows the constraint if it changes. The bench measures every MOD and code crossing against the FBCLK edge before it (kerfrac.loop_figures.change_delays, with tests) and fails unless all of them fall between 360 and 400 ps.

## Results

Schematic runs of the transistor run alone with the scratch driver of "Transistor run: sign of the pump's correction", commit 5de3687, the same fits as its runs (run folders code_ss and code_ff under /work/runs/sign).

| Corner | MOD and code after FBCLK | count_errors | sign_errors | cancel_error_ps | Errors before and after the step (ps) |
|---|---|---|---|---|---|
| ss | 398.1 to 399.8 ps | 0 | 0 | 1.97 | −18.1 to −24.2, +16.9 to +9.3 |
| ff | 398.2 to 398.5 ps | 0 | 0 | 2.67 | −18.4 to −25.1, +19.4 to +9.9 |

Every phase error moved by less than 1 ps against the runs with the code at about 35 ps. tt was not run by hand with this change; CI's run covers it.

The power run takes its code the same way as the transistor run. It runs in integer mode, where MOD and code never change, so the bench checks their timing only in fractional runs.

## Converter bench

The converter bench changed its code 150 ps after the CK edge that launches P1. It now changes it at the constraints' budget after that edge (the code's mid-crossing at 400 ps), read from the same file. FBCLK at the logic's port follows that CK edge by phase3's delay and FBCLK's buffer (the buffer alone is 9 to 20 ps at the crossings, from P1 to FBCLK in the converter bench's 4 GHz trains of the runs in /work/runs/early), so the bench's code still comes that much before the latest time the constraints allow. In the runs of commit 5ab517c (`python3 benches/dtc/bench.py --corner C`, run folders /work/runs/sign/dtc_tt, dtc_ss and dtc_ff, schematic) every train had 0 step errors and every other figure stayed within its accuracy of the runs with the code at 150 ps: gain error 0.700, 0.366 and 0.736% at tt, ss and ff against 0.699, 0.366 and 0.736%, INL at ss 0.3635 LSB against 0.3624 LSB, 0 edges lost at the top band, and the bench took 213, 564 and 401 s of CPU with other simulations running.
