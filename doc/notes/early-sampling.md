# Sampling EARLY

The LMS reads the arbiter's decision on REF's falling edge. In lock FB sits at REF's rising edge, the arbiter decides within about 55 ps of the later of the two, and EARLY then holds until the next decision, so the falling edge is about 1.9 ns from any change of EARLY at every code, RANGE and N. FBCLK k + 1 takes the held sample into the FBCLK domain, and the LMS pairs it with the residue of edge k (note "Control logic", Gain calibration).

## FBCLK against FB

FBCLK comes one oscillator period after the divider edge, while FB moves with the code. The converter bench prints FBCLK − FB over the codes that it runs. At ff, N = 8 and RANGE 3 (2.0 GHz, band 2) it runs from +30.1 ps at code 0 to −467.4 ps at code 127, as the design review found (T-2), so FBCLK could sample EARLY inside the flop's window at low codes, or take the next edge's decision. That is why EARLY is no longer sampled on FBCLK.

| Corner | N | RANGE | FBCLK − FB, code 0 | FBCLK − FB, code 127 | FB high |
|---|---|---|---|---|---|
| tt | 8 | 2 | −220.7 ps | −719.2 ps | 732 to 1231 ps |
| tt | 12 | 0 | −185.7 ps | −518.2 ps | 601 to 931 ps |
| tt | 16 | 0 | −268.1 ps | −518.0 ps | 432 to 682 ps |
| ss | 8 | 0 | −360.4 ps | −858.5 ps | 882 to 1375 ps |
| ss | 12 | 0 | −527.3 ps | −859.1 ps | 548 to 873 ps |
| ss | 16 | 0 | −610.4 ps | −859.6 ps | 368 to 612 ps |
| ff | 8 | 3 | +30.1 ps | −467.4 ps | 804 to 1304 ps |
| ff | 12 | 1 | −30.6 ps | −362.9 ps | 578 to 909 ps |
| ff | 16 | 1 | −114.0 ps | −363.8 ps | 406 to 659 ps |

The table comes from the converter bench (`signoff sim signoff/kerfrac.toml dtc --corner C`, schematic, commit 4cf8cc3, copies of the logs in /work/runs/early). The codes are 0, 127, 40 and 120 at N = 8 and 16, and 0 and 127 at N = 12, except at ss and N = 16, where the all-code run adds every code from 0 to 127.

## The arbiter's latch

The arbiter is a mutual exclusion element followed by a set-reset latch. When both inputs are high and the winner falls first, the element grants the input that is still high. The latch used to follow that grant, so EARLY changed a second time in every cycle in which FB won, as soon as FB fell. In lock FB is 0.37 to 1.38 ns wide and REF 2 ns, so FB always falls first, and EARLY was low at REF's falling edge whatever the decision. The FBCLK sample of the earlier logic, one reference period later, read the same low level, so the LMS could never have trimmed on transistors. It had run only against the model, whose EARLY holds.

The pump bench's arbiter runs did not show this, because there both inputs are 0.5 ns wide and the leads are below 1 ps, so the winner's input falls less than a picosecond before the loser's.

The latch is now set only while REF is high and reset only while FB is high, through two NAND gates fed by inverted grants. The grant inverters load do_ref_b and do_fb_b as the latch's gates did, so the element's loads are unchanged. Each of REF and FB gains one 1-fin gate load. A decision is now taken only while both inputs are high, so with FB ahead of REF by more than FB's width, or behind it by more than 2 ns, EARLY keeps the last decision. The LMS runs only in lock, where the two inputs overlap.

The arbiter run of the converter bench puts the arbiter in lock: REF at 250 MHz and 2 ns high, FB 5 and 0.5 ps early with the shortest FB pulse that the converter gave, and 5 and 0.5 ps late with the longest. The table compares the two latches on the same widths. The old latch was run once from a copy outside the checkout with the arbiter run's deck at ff.

| Latch | Corner | EARLY high after FB wins, from the later edge | Least time from REF's falling edge to the span's ends |
|---|---|---|---|
| Follows the grants | ff (FB 406 ps) | 5.4 to 421.4 ps | −1578.8 ps |
| Set and reset only while the loser is high | ff (FB 406 ps) | 14.6 to 4005.0 ps | 1974.4 ps |

The converter bench and the pump bench were run with the new latch. The loop, model and spur benches, whose decks also hold the arbiter, were not run again.

## Pump bench after the latch change

The pump bench was run at each corner after the change (`signoff sim signoff/kerfrac.toml pfdcp --corner C`, schematic, commit 4aa78e2, logs in /work/runs/early). The rows that do not use mismatch moved little or not at all. The reference spur moved by several dB both ways, far inside its limit.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| reset_pulse_ps | 32.8 | 32.9 | 39.7 | 39.7 | 28.3 | 28.0 |
| mismatch_pct | 0.345 | 0.345 | 0.427 | 0.427 | 0.973 | 0.973 |
| Lock sampler's wrong decisions (three rows) | 0 | 0 | 0 | 0 | 0 | 0 |
| ref_spur_dbc | −94.5 | −103.0 | −91.8 | −91.6 | −87.4 | −79.0 |
| arbiter_offset_ps | 0.223 | 0.359 | 0.385 | 0.352 | 0.149 | 0.293 |
| offset_ps | 1.53 | 2.00 | 3.44 | 3.18 | 0.87 | 1.30 |

"Before" is the clean-clone sign-off run of c584f82. The mismatch figures moved for two reasons that have nothing to do with the latch's function. The bench draws one threshold offset for every transistor in the order of the netlist, and the pump comes after the arbiter, so the 12 added devices gave every seed's pump new draws. The element's 32 devices keep theirs, and the latch's 8 take new ones. The arbiter's threshold is also the middle of the two leads that bracket it, which lie 0.1 to 0.2 ps apart. Run from a copy outside the checkout with the same seeds at tt (the pump bench's own arbiter deck), the old and the new latch gave −0.223 and −0.359 ps for seed 20, −0.214 and −0.198 ps for seed 9, +0.208 and +0.196 ps for seed 8, and −0.096 and −0.168 ps for seed 15. A finer series of leads on seed 20, each after a lead of +0.2 ps, found the new latch's decision changing back and forth between −0.25 and −0.28 ps, so at this resolution a decision also depends on the one before it. pump_offset now misses its 1 ps at ff as well as at tt and ss, and arbiter_offset stays missed (signoff/pending).

## Converter bench figures

early_separation_ps is the least time between REF's falling edge and the ends of the span in which EARLY holds the decision of its own edge, over the arbiter run's decisions. early_capture_ps is the least time in lock between REF's falling edge and the FBCLK edges before and after it (one reference period plus FBCLK − FB after REF's rising edge), over every clean pulse of the trains at N = 8, 12 and 16. The functions are in kerfrac/early_timing.py with known-answer tests in tests/test_early_timing.py.

The same runs gave these figures.

| Corner | early_separation_ps | early_capture_ps | EARLY settles after the later edge | Arbiter run CPU | cpu_s |
|---|---|---|---|---|---|
| tt | 1963.3 | 1280.8 | 22.1 to 36.5 ps | 9.2 s | 217.6 |
| ss | 1945.5 | 1140.4 | 34.9 to 54.3 ps | 8.5 s | 788.4 |
| ff | 1974.4 | 1532.6 | 14.6 to 25.3 ps | 7.4 s | 410.3 |

Both rows are met at every corner, the first against 200 ps and the second against the flow's 700 ps. The other figures of the converter bench did not move against the clean-clone run of c584f82 (gain_error_pct 0.711, 0.372 and 0.725% at tt, ss and ff, inl_lsb 0.372 at ss, step_errors 0). The sampling figures read the trains' own waveforms, so the arbiter run is the only simulation added. At ss the bench still takes more than its 700 s budget, as before (note "Converter bench: CPU time").

The four crossings were run by hand with the same code (`python3 benches/dtc/bench.py --corner C --dir /work/runs/early/dtc_C`, schematic, commit a3a59f5). Both figures hold there with at least as much margin as at ss.

| Crossing | early_separation_ps | early_capture_ps | FBCLK − FB, code 0 to code 127 at N = 8 | cpu_s |
|---|---|---|---|---|
| ss_cold | 1953.2 | 1241.6 | −258.1 to −757.1 ps (RANGE 0) | 228.7 |
| ff_hot | 1966.6 | 1375.3 | −127.1 to −624.8 ps (RANGE 3) | 202.0 |
| ss_rc_low | 1953.8 | 1355.7 | −144.7 to −643.3 ps (RANGE 0) | 210.7 |
| ff_rc_high | 1970.6 | 1361.0 | −140.6 to −639.0 ps (RANGE 3) | 373.0 |

## Flow constraint

The flow cuts the paths from FBCLK to REF and from REF's rising edge to FBCLK, and constrains the path from the EARLY sample into the LMS to 700 ps (setup) and −1500 ps (hold). FBCLK never follows FB by more than one oscillator period (500 ps at 2 GHz), so the FBCLK edge before the sample is at least 1.5 ns ahead of REF's falling edge. EARLY's input is timed on REF: 1000 ps after REF's rising edge at most, into a flop on its falling edge.

Before the flow bench, the constraints were checked on the synthesised netlist alone (`make synth` through the flow, then OpenSTA with both libraries, run folder /work/runs/early/synth). The sample path had 566 ps of setup slack at the slow corner and 1529 ps of hold slack at the fast one, the EARLY input 965 ps of setup and 1985 ps of hold, and no path was found from REF's rising edge to FBCLK or from FBCLK to REF. The worst slacks of the whole netlist were the same as with the previous constraints (204 ps setup, 27 ps hold, before placement).

The flow bench then met every row with the new constraints: setup slack 0.155 ns, hold slack 0.027 ns and no routing violation (note "Logic layout flow", Results). The layout fault had to change with them, because the EARLY input no longer needs hold repair (note "Flow bench CPU time", Layout fault).
