# Pump current table

ICP[3:0] comes from BAND[3:0] and the N[4:0] in force through one fixed table, rtl/icp_table.sv, while CTRL's ICP_AUTO bit is set (its reset state). The ICP register drives the pump only while ICP_AUTO is clear. kerfrac/icp_table.py holds a copy of the table that the model, loop and pump benches use, and tests/test_icp_table.py runs the module over every band and N and checks it against the copy. No bench sets ICP from a simulated figure.

## Why one table holds

Near the crossover f_c the open-loop gain is about Icp × R1 × Kvco / (2π f_c N), and in lock Kvco / N = (Kvco / f_osc) × 250 MHz. The pump current is set by a resistor, so Icp × R1 is nearly the same at every corner, and what is left to the table is the ring's relative gain, Kvco / f. That gain rises with VCTRL across a band, from about 1.0 per volt at the bottom of the window to 1.45 to 1.56 per volt at the top, at every corner (band curves below). A cell (band, N) fixes where in its band the ring runs at one corner, but not across corners, because one band serves a low N at ss and a high N at ff. Each cell therefore takes the code that suits every corner that uses it.

Unit current times R1 at VCTRL = vdd/2, schematic, pump run of model/icp_design.py at each corner (commit 8f099bf):

| Corner | R1 | ICP 1 | ICP 3 | ICP 4 | ICP 5 | ICP 8 |
|---|---|---|---|---|---|---|
| tt | 6.0 kΩ | 14.67 mV | 14.06 mV | 13.77 mV | 13.48 mV | 12.52 mV |
| ss | 7.2 kΩ | 15.55 mV | 14.50 mV | 14.10 mV | 13.71 mV | 12.53 mV |
| ff | 4.8 kΩ | 14.77 mV | 14.22 mV | 13.95 mV | 13.66 mV | 12.70 mV |

The current does not scale with ICP + 1 (the unit falls by about 2% a code), so the design and the model bench use the current measured at each code, not a unit current times ICP + 1.

## Rule

The data are the band curves of the model bench at tt, ss and ff (three-level staircase runs of every band that 2.0 to 4.0 GHz can pick, quadratic fit, schematic, commit 8f099bf) and the pump currents above. The model bench's loop is used as it is: R1, C1 and C2 at the corner's spread, and a loop delay of half a reference period plus the converter's latency at that corner.

1. Every N.F from 8 to 16 in steps of 1/64, and N + 8191/8192 for each N, is taken with every band whose window (0.2 V to vdd − 0.2 V) holds N.F × 250 MHz. Each such point belongs to the cell of its band and its integer part N.
2. For each cell and each code from 1 to 8, the crossover is computed at every point of every corner that uses the cell.
3. The cell takes the code whose crossovers lie nearest 3.5 MHz at their farthest, that is the least largest |ln(f_c / 3.5 MHz)|, and the lower code on a tie.
4. A cell that no corner uses takes the code of the nearest used cell in its band (the lower N on a tie), and bands 0 and 1, which no corner uses, take band 2's row.

`python3 model/icp_design.py tt=DIR ss=DIR ff=DIR --dir RUNS` repeats the design from the fit.json of three model bench runs, and prints the rows in the module's form and the margins below. It took 69 CPU-seconds (24 pump runs).

| Band | N = 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| 0 to 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 4 | 4 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 5 | 4 | 4 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 6 | 5 | 4 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 7 | 5 | 4 | 4 | 3 | 3 | 3 | 3 | 3 | 3 |
| 8 | 4 | 4 | 4 | 4 | 3 | 3 | 3 | 3 | 3 |
| 9 | 4 | 3 | 4 | 4 | 4 | 3 | 3 | 3 | 3 |
| 10 | 5 | 4 | 3 | 4 | 4 | 4 | 3 | 3 | 3 |
| 11 | 4 | 5 | 4 | 4 | 4 | 4 | 4 | 3 | 3 |
| 12 | 5 | 4 | 5 | 4 | 4 | 4 | 4 | 4 | 4 |
| 13 | 6 | 6 | 5 | 5 | 5 | 4 | 4 | 4 | 3 |
| 14 | 6 | 6 | 6 | 6 | 5 | 5 | 5 | 4 | 4 |
| 15 | 6 | 6 | 6 | 6 | 6 | 6 | 5 | 5 | 5 |

Along a row, neighbouring entries differ by at most one code, so an UPDATE that keeps the band moves the pump current by at most 25% (ICP 3 to 4). Two rows dip by one code (band 9 at N = 9, band 10 at N = 10). Each of those cells is used by tt alone near mid-window, where ICP 3 is nearer, while the cell below it holds tt low in the band and the cell above it holds ff low in the band, where the gain is lower.

## Margins per corner

Over the fine grid of the rule, with the table's ICP (design run, model with schematic block runs):

| Corner | Points | ICP in use | Crossover | Bandwidth | Least phase margin |
|---|---|---|---|---|---|
| tt | 1629 | 3 to 5 | 3.02 to 4.07 MHz | 4.64 to 6.53 MHz | 61.7° |
| ss | 982 | 4 to 6 | 3.26 to 4.32 MHz | 5.26 to 7.38 MHz | 58.9° |
| ff | 2869 | 3 to 5 | 2.81 to 4.00 MHz | 4.26 to 6.18 MHz | 55.9° |

The crossover stays within −20% and +23% of 3.5 MHz at every point, inside the ±35% beyond which the plan falls back to a gain count at a second VCTRL level in band search, so that fallback is not built. Against the rows (bandwidth at least 1.5 and at most 12 MHz, phase margin at least 45°) the least margins are 2.76 MHz on the low bandwidth (ff), 4.62 MHz on the high bandwidth (ss) and 10.9° on the phase margin (ff). The lowest margin sits at the lowest crossover (ff, band 12, N.F 13.42), where the filter's zero takes less of the phase back.

The model bench now measures the pump at every code that the table gives over its sweep and takes each row's current from the table at that row's band and N. Its sweep has the last fraction below each integer added to the 33 quarter steps, where a column of the table ends. Before and after, model bench (`signoff sim signoff/kerfrac.toml model --corner C`), schematic block runs:

| Corner | ICP before | bw_min_mhz before, after | bw_max_mhz before, after | pm_min_deg before, after | settle_us before, after | CPU before, after |
|---|---|---|---|---|---|---|
| tt | 4 at every N | 4.018, 4.708 | 6.516, 6.516 | 61.01, 61.68 | 0.852, 0.852 | 134 s, 156 s |
| ss | 5 at every N | 4.943, 5.264 | 7.366, 7.366 | 58.91, 58.91 | 1.249, 1.249 | 199 s, 203 s |
| ff | 4 at every N | 4.329, 4.329 | 6.404, 6.178 | 56.11, 56.11 | 0.588, 0.712 | 188 s, 203 s |

Before, each corner chose one code from its own Kvco, unit current and R1 at N = 12 + 2592/8192 and held it over every N. At that operating point the table gives the same code at each corner (4, 5 and 4), so the phase step, the jitter (1.83 ps at ss) and the spur bench's operating point do not move. The frequency step at ff runs from N = 12 to 13 in band 9, where the table steps from ICP 4 to 3, so the loop settles more slowly there (0.712 against 0.588 µs, limit 4 µs). The model takes the unit current of the code at the operating point for every code, which puts ICP 3 at ff 2% below its measured 11.85 µA. The CPU difference is one or two 3 s pump runs and the load of the shared machine.

## Loop bench at tt

The loop bench was run at tt before (commit 8f099bf, ICP chosen from the corner's simulated gain) and after (this branch), `signoff sim signoff/kerfrac.toml loop --corner tt`, schematic. The settling run now gets ICP 4 from the table (band 12, N = 12) where the old rule gave 3 from the bench's refined gain, the transistor run keeps ICP 4 (band 14, N = 15), and the power run gets ICP 4 (band 14, N = 16) instead of 3.

| Figure | Before | After |
|---|---|---|
| lock_error_ps (settling run) | 1.399 | 1.098 |
| model_error_pct | 2.07 | 1.22 |
| count_errors (transistor run) | 0 | 0 |
| sign_errors | 0 | 0 |
| cancel_error_ps | 2.242 | 2.242 |
| power_mw | not measured | not measured |
| Bench CPU | 1718 s | 1866 s |

The loop locks and corrects with the table's ICP. The power run failed in both runs on a reference edge that precedes the first feedback edge, which has nothing to do with the pump (see "Power run: a reference edge before the first feedback edge").

## Pump bench

The pump bench now runs its lock, mismatch and detector runs at the table's code for the band it picks at 4.0 GHz, N = 16, where the old rule gave one code less at every corner. It was run before (8f099bf) and after at each corner, `signoff sim signoff/kerfrac.toml pfdcp --corner C`, schematic, 20 seeds of 10 mV.

| Corner | ICP before, after | pump_offset_ps | Worst seed's mismatch | mismatch_pct | ref_spur_dbc | CPU |
|---|---|---|---|---|---|---|
| tt | 3, 4 | 1.53, 2.20 | 3.99%, 6.03% | +0.35, +0.26 | −94.5, −96.8 | 161 s, 176 s |
| ss | 4, 5 | 3.44, 3.12 | 7.71%, 6.88% | +0.43, −0.26 | −91.8, −88.6 | 170 s, 156 s |
| ff | 3, 4 | 0.87, 1.39 | 2.54%, 4.38% | +0.97, +0.90 | −87.4, −110.4 | 158 s, 171 s |

Every other row keeps its status before and after. The arbiter's offset, which does not depend on ICP, stays missed at tt and ss. The pump offset, already missed at tt and ss, is now missed at ff as well, because the worst seed's mismatch at ICP 4 is larger than at ICP 3 at tt and ff (it falls from ICP 4 to 5 at ss). Why the mismatch under the same seeds depends on the code has not been examined. The code is the one the chip uses at 4.0 GHz, so this is the pump's offset in use, and a redesign of the pump has to meet 1 ps at every code that the table gives (3 to 6).

## Checks

The logic bench checks that ICP equals the table's entry for the band and N in force after each band search and each kept band, that the ICP register reads 0 and ICP_AUTO reads 1 after reset, that a write of ICP does not change the pump while ICP_AUTO is set, that the register drives ICP once ICP_AUTO is cleared, and that the table returns when it is set again. The logic bench (`signoff sim signoff/kerfrac.toml logic`) has no failed check, and its 10% change settles in 0.824 µs, against 0.876 µs at 8f099bf, where the logic bench ran with ICP at the register's old reset value of 6. The reset test has no unknown output, and `make lint` passes.

The crossings (ss cold, ff hot and the passives at the opposite extreme) have not been run with the table. They put the ring elsewhere within a cell than tt, ss and ff do, and the fill cells rest on the rule above. The margin against the 45° row leaves room for a crossover from about 2 to 7 MHz.
