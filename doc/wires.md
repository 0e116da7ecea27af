# Converter and divider at twice the wire load

No analog layout is drawn on the ASAP7 PDK, so the wire load of each local net is an estimate (0.15 fF times cscale). This study doubles it to 0.30 fF on every local net, in the cells and in the testbench decks alike, and shows how far each row's margin moves. Every figure comes from the schematic.

## Command

```
python3 benches/wires/run.py --dir /work/runs/wires
```

The script runs the converter bench at twice the load and the divider bench at both loads, at tt, ss and ff, two benches at a time, and then writes this page. With `--table-only` it rewrites the page from the run folders.

The converter's figures at the normal load come from the clean-clone CI run of commit 19d4bf3, whose converter circuit is the current one (run folders `/work/ci5/main/build/signoff/kerfrac/spec/dtc/{tt,ss,ff}`). That run made the all-code run at every corner, and the runs here make it only at ss, where the INL row is judged.

| Bench | Load | Corner | Run folder | Exit code | CPU | Wall time |
|---|---|---|---|---|---|---|
| dtc | 2x | ss | `/work/runs/wires/dtc_2x/ss` | 0 | 1836 s | 1774 s |
| divider | 2x | ff | `/work/runs/wires/divider_2x/ff` | 0 | 1533 s | 1672 s |
| divider | 1x | ff | `/work/runs/wires/divider_1x/ff` | 0 | 1419 s | 1460 s |
| divider | 2x | ss | `/work/runs/wires/divider_2x/ss` | 1 |  | 43 s |
| divider | 1x | ss | `/work/runs/wires/divider_1x/ss` | 0 | 882 s | 915 s |
| dtc | 2x | ff | `/work/runs/wires/dtc_2x/ff` | 0 | 966 s | 811 s |
| divider | 2x | tt | `/work/runs/wires/divider_2x/tt` | 0 | 839 s | 875 s |
| divider | 1x | tt | `/work/runs/wires/divider_1x/tt` | 0 | 1187 s | 1259 s |
| dtc | 2x | tt | `/work/runs/wires/dtc_2x/tt` | 0 | 539 s | 379 s |
| dtc | 1x | tt | `/work/ci5/main/build/signoff/kerfrac/spec/dtc/tt` | passed in CI | 1748 s | |
| dtc | 1x | ss | `/work/ci5/main/build/signoff/kerfrac/spec/dtc/ss` | passed in CI | 1847 s | |
| dtc | 1x | ff | `/work/ci5/main/build/signoff/kerfrac/spec/dtc/ff` | passed in CI | 3060 s | |

Band search on the ring picked these bands for the converter trains: tt the same (band 8 at 2.0 GHz, band 12 at 3.0 GHz, band 14 at 4.0 GHz); ss the same (band 11 at 2.0 GHz, band 13 at 3.0 GHz, band 15 at 4.0 GHz); ff the same (band 2 at 2.0 GHz, band 8 at 3.0 GHz, band 12 at 4.0 GHz).

## Rows

The margin is the distance inside the limit, negative when the row fails. Moved is the margin at twice the load less the margin at the normal load, so a negative move is margin lost.

| Row | Figure | Corner | Limit | 1x | 2x | Margin 1x | Margin 2x | Moved | Result at 2x |
|---|---|---|---|---|---|---|---|---|---|
| dtc_gain | gain_error_pct | tt | max 10 % | 0.7717 | 0.5426 | 9.228 | 9.457 | 0.2291 | passes |
| dtc_gain | gain_error_pct | ss | max 10 % | 0.4279 | 0.3365 | 9.572 | 9.663 | 0.09138 | passes |
| dtc_gain | gain_error_pct | ff | max 10 % | 0.6872 | 0.2327 | 9.313 | 9.767 | 0.4544 | passes |
| dtc_code_step | step_errors | tt | max 0 | 0 | 0 | 0 | 0 | 0 | passes |
| dtc_code_step | step_errors | ss | max 0 | 0 | 0 | 0 | 0 | 0 | passes |
| dtc_code_step | step_errors | ff | max 0 | 0 | 0 | 0 | 0 | 0 | passes |
| dtc_inl | inl_lsb | ss | max 1 LSB (stretch) | 0.3365 | 0.3576 | 0.6635 | 0.6424 | -0.02111 | passes |
| divider_count | count_errors | tt | max 0 | 0 | 0 | 0 | 0 | 0 | passes |
| divider_count | count_errors | ss | max 0 | 0 | failed (error: D rise: the sweep does not bracket setup and hold) | 0 |  |  | no figure |
| divider_count | count_errors | ff | max 0 | 0 | 0 | 0 | 0 | 0 | passes |
| retime_slack | retime_slack_ps | tt | min 0 ps | 10.8 | 10.1 | 10.8 | 10.1 | -0.7035 | passes |
| retime_slack | retime_slack_ps | ss | min 0 ps | 13.76 | failed (error: D rise: the sweep does not bracket setup and hold) | 13.76 |  |  | no figure |
| retime_slack | retime_slack_ps | ff | min 0 ps | 7.044 | 7.933 | 7.044 | 7.933 | 0.8889 | passes |

## Converter figures without a row

Recovery is the largest change of the code 0 and 127 delays when they repeat at the acquisition spacing, which the converter bench holds within 0.5 LSB. It is printed only where the all-code run is made.

| Figure | Meaning | Corner | 1x | 2x | Change |
|---|---|---|---|---|---|
| latency_2g_ps (ps) | converter latency at 2.0 GHz, code 0 | tt | 734.4 | 803 | 68.6 |
| latency_2g_ps (ps) | converter latency at 2.0 GHz, code 0 | ss | 881.7 | 1002 | 120.2 |
| latency_2g_ps (ps) | converter latency at 2.0 GHz, code 0 | ff | 478.8 | 514.5 | 35.62 |
| least_width_ps (ps) | least input width at 4.0 GHz | tt | 227.9 | 238.3 | 10.39 |
| least_width_ps (ps) | least input width at 4.0 GHz | ss | 350.1 | 370.4 | 20.26 |
| least_width_ps (ps) | least input width at 4.0 GHz | ff | 181.3 | 186.5 | 5.203 |
| width_margin | two periods over the least input width, worst of 2.0 and 4.0 GHz | tt | 2.194 | 2.099 | -0.09568 |
| width_margin | two periods over the least input width, worst of 2.0 and 4.0 GHz | ss | 1.428 | 1.35 | -0.07812 |
| width_margin | two periods over the least input width, worst of 2.0 and 4.0 GHz | ff | 2.757 | 2.68 | -0.07691 |
| recovery (LSB) | codes 0 and 127 repeated at the acquisition spacing | tt | 0.052 | not run |  |
| recovery (LSB) | codes 0 and 127 repeated at the acquisition spacing | ss | 0.184 | 0.104 | -0.08 |
| recovery (LSB) | codes 0 and 127 repeated at the acquisition spacing | ff | 0.195 | not run |  |
