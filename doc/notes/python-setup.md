# Python set-up on a fresh machine

## What was seen

On a fresh machine, whose python3 has numpy but neither scipy nor pytest, `make loop-tt` ran for 38 minutes and 4183 CPU-seconds and then failed with "No module named 'scipy'" when it reached the model agreement, so every row of the main job read "not measured". `make test` stopped at once without pytest. Only .ci/run installed requirements.txt.

## Cause

The make targets assumed the packages were there, and the benches imported scipy only inside the figure code that runs after the simulations.

## Fix

Every make target that runs Python (`pytest`, `signoff`, `loop-tt`, `release`, `wires`, `crossings`, `planted`) first installs requirements.txt into the interpreter given as PYTHON, once, and leaves a stamp under build/setup/ named after that interpreter. signoff starts the benches as python3 from PATH, so the targets that call signoff put PYTHON's folder first on PATH. Every bench now imports numpy, scipy.optimize and scipy.signal in kerfrac.bench (Setup, and run_folder for the benches without corners) before its first simulation, and stops with an error line that names the missing package.

## Runs

These were made as root with an empty HOME, the first two in a fresh clone, and their logs are in /work/runs/tests:

| Run | Commit | Interpreter | What happened |
|---|---|---|---|
| make_test.log | e9d5d01 | a virtual environment with numpy only | lint and synthesis, then the installation of scipy and pytest, 649 pytest cases passed, and signoff started 38 s after make; it was stopped there |
| make_loop_tt.log | de4c58d | another such environment | the installation, then `signoff sim` started 12 s after make; it was stopped there |
| loop_noscipy.log | de4c58d | the second environment before its installation | the loop bench stopped in 0.25 s with "Python package scipy is missing", before writing its run folder |

A system Python that is marked as externally managed (PEP 668) refuses the installation. Such a machine needs a virtual environment given as PYTHON.
