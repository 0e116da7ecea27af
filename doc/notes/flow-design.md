# Logic layout flow

The control logic (kerfrac_logic and the modules under rtl/) is laid out by the stock OpenROAD flow of this machine ($FLOW_HOME) on the ASAP7 platform, from the RTL through detailed routing, fill and the final extraction. The design's own settings are in flow/config.mk and its constraints in flow/constraint.sdc. flow/grt_slack.tcl and flow/final_slack.tcl write each corner's worst slack after global routing and after the final extraction, through the procedure in flow/slack.tcl, and the second also writes the power estimate. benches/flow/run.py runs the flow and turns these reports into the three figures that the specification's layout rows judge.

## Running the flow

Run the bench with a work folder outside the checkout:

    python3 benches/flow/run.py --dir /work/runs/flow/run

Under signoff the bench takes $SIGNOFF_DIR instead. The flow runs in DIR/orfs, which is emptied first, and its make output goes to DIR/flow.log. NUM_CORES sets the flow's threads (default 2, at most 2). The bench prints `route_violations`, `setup_slack_ns` and `hold_slack_ns`, and as progress lines each corner's slack and the flow's power estimate and its own CPU time. It exits non-zero when a flow step fails, when a report or a field is missing or cannot be read, when a value is not finite, and when the written constraints do not carry the 5% derate.

The bench runs the flow in two parts. The first ends with global routing, the last step in which the flow repairs timing, and reads each corner's worst slack there (reports/asap7/kerfrac_logic/base/5_1_slack.rpt, timed on the parasitics of the global routes). When the worst setup or hold slack is already below −50 ps, the bench stops before detailed routing. It prints that row's figure from this report, which fails the row, says in a progress line that the other rows are not measured, and leaves them unprinted, so signoff fails them as well. From global routing to the final extraction the worst slacks have moved by at most 21 ps (see "Flow bench CPU time"), so a miss of more than 50 ps is not mended by routing. Every other run goes on through detailed routing, and only the final reports can give a pass. The check is `missed_before_routing` in kerfrac/flow_reports.py.

To redraw doc/plots/layout.png from that run, use the Python that has the klayout module:

    $PYTHON_EXE doc/plots/layout.py /work/runs/flow/run

The GDS and ODB stay in the work folder and are never committed.

## Synthesis and corners

Yosys reads the SystemVerilog through its built-in slang frontend and maps to the ASAP7 RVT cells at the slow corner (CORNER = WC). Placement repair, clock tree, routing repair and the final timing use two corners at once:

| Corner | Liberty | Supply | Temperature |
|---|---|---|---|
| slow | ASAP7 SS, $(WC_NLDM_LIB_FILES) | 0.63 V | 100 °C |
| fast | ASAP7 FF, $(BC_NLDM_LIB_FILES) | 0.77 V | 0 °C |

The kit's libraries are characterised only at these points, which lie outside the specification's 0.665 to 0.735 V on both sides. Note that the slow library is at 100 °C rather than 125 °C.

## Floorplan

Synthesis gives about 4700 cells and 580 µm² (455 flip-flops, 29% of the area). The die is 50 µm square with a 46 µm core, which the synthesised cells fill to about 28%, and the global placer spreads them to a local density of 45%. Pins are placed by the flow. Every cell keeps one free site on each side (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT), which raises the utilisation that the placer counts to 37%. No cell then abuts another, so pin access takes each cell alone, at about a sixth of its former CPU time (see "Flow bench CPU time"). A 40 µm core at a density of 60% was tried first. It routed cleanly as well, in four to six iterations, and the larger core did not shorten routing.

## Constraints

The SDC is in ps and fF.

| Item | Setting | Reason |
|---|---|---|
| REF | 4000 ps | 250 MHz reference |
| FBCLK | 4000 ps, high from 0 to 500 ps | FBCLK is P1 through its own buffer, high for two oscillator periods (500 ps at 4.0 GHz) |
| Crossings | False paths from FBCLK to REF and from REF's rising edge to FBCLK | Every crossing is a handshake, a Gray count or a two-flop synchroniser, except the EARLY sample, launched by REF's falling edge |
| EARLY sample into the LMS | 700 ps max and −1500 ps min from REF's falling edge to FBCLK | In lock the FBCLK edge after REF's falling edge comes at least 700 ps later and the one before it at least 1500 ps earlier (note "Sampling EARLY") |
| Derate | 0.95 early, 1.05 late | 5% on every cell and net delay, data and clock |
| Register port | CFG_WE, CFG_ADDR, CFG_WDATA in, CFG_RDATA, LOCK, CAL_FAIL out, 800 ps on REF | A fifth of the period for the host on each side |
| Control outputs | BAND, ICP, CP_EN, HOLD, RANGE, 800 ps on REF | Levels that the analog blocks take through their own input inverters |
| EARLY | 1000 ps max, 0 min on REF | Valid 1 ns after REF and held until the next REF edge. REF's falling edge samples it |
| RESIDUE, MOD | 100 ps before FBCLK's falling edge | The converter loads CODE from P1's falling edge, two periods after FBCLK rises. The 100 ps covers FBCLK's buffer |
| RST_N, PHASE_OK | false path | Asynchronous assertion and two-flop synchronisers |
| Port drive and load | BUFx2 on inputs, 2 fF on outputs | A standard cell drives every input, and each output goes to one analog input inverter and its wire |

The code path is the one that finding R-1 of the design review named. The scaler registers the code on FBCLK's rising edge, so only the register's clock-to-output delay, the clock tree and the output buffer remain before the converter loads it. MOD is held to the same window, which is shorter than the divider's reload needs.

FBCLK is constrained at 4000 ps, its period in lock. During acquisition it can come every 2.7 ns, which the FBCLK paths must meet as well (see the results).

The flow repairs hold to a margin of 25 ps (HOLD_SLACK_MARGIN), so that routing and the final extraction leave it positive. While EARLY was sampled on FBCLK its input needed that repair, because its data reached the port at the FBCLK edge while the capture flop's clock arrived through the tree. Before repair at clock tree synthesis its hold slack was −111 ps, the only negative one of six endpoints under the margin. Sampled on REF's falling edge, it has about 2 ns of hold.

## Results

The figures below come from one run of `python3 benches/flow/run.py --dir /work/runs/flow/final` on commit 1127823, with two threads and other benches on the machine. They are from the routed layout of the logic, extracted by the flow's own RC rules, and each slack includes the 5% derate.

| Figure | slow | fast | Reported |
|---|---|---|---|
| Setup slack | 0.151 ns | 0.275 ns | setup_slack_ns = 0.151 |
| Hold slack | 0.060 ns | 0.027 ns | hold_slack_ns = 0.027 |
| Power, the flow's estimate at its default switching activity | 1.47 mW | 2.40 mW | progress line only |
| Routing violations | | | route_violations = 0 |

The worst setup path is the converter code, from `u_scaler.RESIDUE[5]` to the RESIDUE[5] port on FBCLK, with 151 ps to spare at the slow corner. The half-period path from the feedback count into `measured` has 975 ps. The worst hold path is `u_fb_counter.gray_sync[6]`, 27 ps at the fast corner. In the run before the padding (`--dir /work/runs/timing/flow`) the worst path into band search's stored count had 1480 ps, and the flow's report_clock_min_period gave 2037 ps for FBCLK, so its paths also meet at the 2.7 ns of acquisition.

Detailed routing left 836, 31, 11 and 0 violations after its four iterations. No setup violation was left after clock tree synthesis. In the run of /work/runs/timing/flow the flow added 167 repair buffers, and apart from fill, tap and tie cells the logic held 4548 cells, 473 of them flip-flops. Band search holds 45% of the cells, most of them in its 12 × 18-bit multiply and the keep comparison.

The power estimate is above the 1.0 mW that the architecture's Budgets section gives the logic, but it takes the tool's default switching activity on every net rather than activity from a simulation. It is printed and not judged.

The run took 954 s of CPU and 10.1 minutes, against the 2400 s that the architecture's Verification section gives this bench. Detailed routing took 705 s of it (22 s pin access, then iterations of 294, 329, 34 and 5 s), global routing 49 s and placement 63 s. Before the padding and the skipped stage reports the same flow took 1457 s and 19.1 minutes on this machine, and 2999 s in the last clean-clone sign-off run. "Flow bench CPU time" gives the runs and what was tried.

![Routed logic, cell outlines and M2 to M6](../plots/layout.png)

After EARLY moved to REF's falling edge, `signoff sim signoff/kerfrac.toml flow` on commit 4aa78e2 (layout, two threads, other benches on the machine) gave a setup slack of 0.155 ns at the slow corner and 0.278 ns at the fast one, a hold slack of 0.060 and 0.027 ns, no routing violation and 1.56 and 2.53 mW, in 815 s of CPU and 9.1 minutes. Clock tree synthesis found 4 endpoints under the 25 ps hold margin, the worst at +14.6 ps (`u_fb_counter.gray_sync[3]`), and inserted 4 buffers.

The earlier run on the RTL before the count path change (`--dir /work/runs/flow/bench1`) gave a setup slack of −0.875 ns at the slow corner, on the half-period path described in "Count path timing", with hold slack 0.024 ns, no routing violation, 1.90 and 3.12 mW, and 2509 s of CPU. The layout image comes from the run of /work/runs/timing/flow, before the padding.

## Layout fault

tests/faults/flow_min_delay_sign.patch types the hold bound of the EARLY sample's path as 1500 ps instead of −1500 ps. The path then needs 1.5 ns at hold against 700 ps at setup, so the flow cannot repair it. The bench sees the miss in the slack after global routing and stops there, so the fault runs in CI's `signoff run`. The fault before it left HOLD_SLACK_MARGIN at −200 ps and relied on the EARLY input's hold miss, which is gone now that REF's falling edge samples EARLY. Before repair at clock tree synthesis the worst hold slack is now +14.6 ps, so that fault would no longer fail the row.

Applied with `patch -p1` to a copy of the checkout and run as `python3 benches/flow/run.py --dir /work/runs/flow/fault` from that copy, the bench stopped after global routing with hold slack −116.1 ps at the slow corner and −74.8 ps at the fast corner, and printed hold_slack_ns = −0.116, so the hold_slack row fails. Setup slack there was 129.1 ps (slow) and 257.5 ps (fast), as in the clean run pad1. The run took 206 s of CPU and 2 minutes 52 seconds, against about 950 s and 10 minutes for the whole flow. Under `signoff sim signoff/kerfrac.toml flow` in a second patched copy the hold_slack row was missed (−0.116 ns against at least 0) and the other two rows not measured.

Before the stop was added, the fault ran the whole flow (`--dir /work/runs/flow/fault1`, on the RTL before "Count path timing") and printed hold_slack_ns = −0.0967, −96.7 ps at the slow corner and −57.5 ps at the fast corner, both at that flop, in 2836 s of CPU.
