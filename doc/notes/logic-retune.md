# Frequency change

To move the clock, you write N and F and then CTRL with UPDATE set, keeping LMS_EN set in the same word. N and F are held as written and take effect only at UPDATE, so the two writes can come in any order and at any time before it. The pair is checked once, when UPDATE (or START) takes it. A pair outside 8.0 to 16.0 refuses the whole CTRL word, sets CFG_ERR and changes nothing, so the loop stays at the N.F in force. A pair that lies outside the range only between the two writes, such as 16 + 2592/8192 on the way from 12 + 2592/8192 to 16.0 with N written first, is therefore harmless.

At UPDATE the sequencer makes the new N.F the one in force, passes it to the FBCLK domain and decides whether the band can stay. It compares the new target count T = 256 × N.F with the band's stored count S. S is the count that band search or the last count of the band took with VCTRL held at vdd/2, multiplied by the N.F in force at that time, so it is in oscillator cycles over 256 reference cycles and compares directly with any new target. An UPDATE written during band search waits until the loop closes and then takes the pair that the UPDATE checked, not a later write.

| Distance | Decision |
|---|---|
| \|S − T\| ≤ HALF_SPAN·T | The band is kept at once (`keep`) |
| HALF_SPAN·T < \|S − T\| ≤ REACH_SPAN·T | VCTRL is held at the control window's edge on the target's side, 0.7 × VDD (HOLD_HIGH) when T lies above S and 0.3 × VDD (HOLD_LOW) when it lies below, and the band is counted once at the new N.F (`reach`, sequencer state Check). The band is kept when the count passes 256 by at least one towards the target (257 or more up, 255 or less down), and band search runs otherwise |
| \|S − T\| > REACH_SPAN·T | Band search runs |

| Step | Band kept at once | Band counted again | Band search |
|---|---|---|---|
| UPDATE taken | lock detection cleared, LOCK falls within 4 cycles of the CTRL write | the same | the same |
| Loop | stays closed, every hold low, pump on | HOLD_HIGH or HOLD_LOW high, VCTRL held at the window's edge, one count of 289 cycles with the new N.F, then closed from that level if kept | HOLD high, VCTRL held at vdd/2, band search with the new N.F |
| BAND, RANGE | BAND unchanged, RANGE reloaded from the table with the new N | the same once the count passes. S stays the count at vdd/2 | both set when band search ends |
| GAIN | kept: no preset is sent, and the LMS is frozen until LOCK returns | kept in the same way | kept in the same way |
| LOCK | rises once lock detection holds again (eight count windows of 64 and 512 cycles of PHASE_OK, at least 2.05 µs) | the same, after the count (about 1.2 µs) | the same, after band search (about 5.8 µs) |

If lock has not come 16 µs (4000 cycles) after UPDATE, band search runs again. Lock that is lost in Run (a count window other than 64, or 16 cycles in a row without PHASE_OK) drops LOCK and returns the sequencer to Acquire with a fresh 4000-cycle timer. If lock does not return in that time, band search runs again with VCTRL held. A die that heats or cools after band search moves the ring away from its stored count, and this is how the logic recovers when the band can no longer reach the target.

## Write order into and out of N = 16

Before this rule the register block checked each write against the other register. N = 16 was refused while F was not 0, and F other than 0 was refused while N was 16, so a move into N = 16 worked only with F written first and a move out of it only with N written first. The datasheet asked for F = 0 first, which covers the way in but not the way out, while this note already said that the writes may come in any order. Now only a word too wide for its field (N of 32 or more, F of 8192 or more) is refused at the write.

## Spans

The three spans are parameters of kerfrac_logic (and band_search's defaults), in 1024ths of the target.

| Parameter | Value | Derivation |
|---|---|---|
| HALF_SPAN (H) | 73 (7.13%) | least half-span of any band at any corner, 14.80%, less the ring's worst drift at vdd/2 from −40 to 125 °C, 7.60%, rounded down |
| CHECK_SPAN | 147 (14.36%) | least half-span less one count in 256, rounded down, because a preset band's count at START shows the band at the die's present temperature |
| REACH_SPAN | 335 (32.71%) | the widest window of any band at any corner reaches 28.07% above its count (ff, band 7) and 18.86% below it (ff, band 0). With the drift, a target above S lies outside every window once (T − S)/T > 1 − 1/((1 + drift)(1 + 28.07%)) = 27.43%, and one below S once (S − T)/T > (1 + drift)/(1 − 18.86%) − 1 = 32.62%. The larger, rounded up |

kerfrac/retune.py derives all three from the recorded band tables (derive_spans), and tests/test_retune.py compares them with the parameters of both modules. CHECK_SPAN serves only the preset check at START, which has no stored count to tell it which edge to count.

The count at the window's edge tests the band's reach at the die's present temperature and supply directly, so no span of the band's own reach is needed, and it differs by band, direction and corner (band 12 reaches 24.6% above its count at tt, 19.9% at ss and 26.8% at ff). The hold levels are the window's edges at 0.665 V and lie 10 mV inside it at 0.7 V and 20 mV inside at 0.735 V (note "Preset edge levels"), so a band is never kept for a target that it reaches only outside its window. A target between the hold level and the window's edge, or within one count of the level, reruns band search.

The half-span of a band is taken about its count at vdd/2, because that is where band search stores S. With the rule above, the band reaches a target above S while S/(1 − H) ≤ f_high and one below S while S/(1 + H) ≥ f_low, so its half-span is the lesser of 1 − f_mid/f_high and f_mid/f_low − 1, where f_low and f_high are at the ends of the control window (0.2 V and vdd − 0.2 V) and f_mid at vdd/2. Band 15 is the narrowest at every corner, and the top of its window sets it everywhere except at ss and −40 °C.

| Corner | f_low (GHz) | f_mid (GHz) | f_high (GHz) | Half-span, band 15 |
|---|---|---|---|---|
| tt | 3.947 | 4.679 | 5.739 | 18.48% |
| ss | 3.331 | 3.844 | 4.522 | 15.00% |
| ff | 4.683 | 5.651 | 7.094 | 20.35% |
| ss, 0.665 V, −40 °C (ss_cold) | 3.491 | 4.072 | 5.119 | 16.65% |
| ff, 0.735 V, 125 °C (ff_125) | 4.495 | 5.261 | 6.175 | 14.80% |

The drift is the change of f_mid between −40 and 125 °C at the same process, supply and passives, as a share of the lower frequency, taken per band. Between ss_cold and ss it is 5.46 to 6.47% (worst in band 8, 5.92% in band 15), and between ff and ff_125 it is 6.10 to 7.60% (worst in band 14, 7.41% in band 15). H is therefore 14.80% − 7.60% = 7.20%, rounded down to 73/1024. kerfrac/retune.py computes every step from the recorded tables (doc/half_span_bands.csv).

Every figure is from the schematic. The tables come from the oscillator bench at commit 3567c31, which adds vdd/2 as the last level of each band's run, so the window's ends are measured as before. tt, ss and ff ran as `signoff sim signoff/kerfrac.toml vco --corner C` (run folders /work/runs/retune/vco_tt, vco_ss and vco_ff, 286, 325 and 320 s of CPU). ss_cold and ff_125 ran the same bench's band_table function alone at those conditions (vco_ss_cold and vco_ff_125, 284 and 210 s), because only the band table is needed there and ff_125 is not one of the bench's named corners. The ends of the window at tt, ss and ff agree with the clean-clone run of c584f82 to the printed digit (ss band 15, 3.331 and 4.522 GHz), and ss_cold agrees with the crossings study (5.12 GHz at the top).

The rule of the plan subtracts the worst drift from the least half-span even where the two come from different bands and corners. A bound taken per band, with S counted at one temperature and the window at the other, is 8.49% (ff band 15, counted cold, target above it at 125 °C). H lies below it, so a band kept by H reaches its target over the whole temperature range.

### Previous value

The value before, 129 (12.60%), took the half-span about the centre of the window from an older band table (14.67%, ss, band 15 from 4.115 to 5.530 GHz) and a drift of 2.07% measured at tt, band 11, on an older ring. The present ring drifts three times as much at ss and ff. With 129, a band 15 counted at ff and −40 °C would be kept for targets up to 6.47 GHz, beyond its 6.175 GHz top at 125 °C, and the loop would then wait for the 16 µs timeout and band search. Before that, 166 (16.2%) was half the least span taken as a share of the band's bottom less 1%. If the band bank or the oscillator bench's table changes, H must be derived again.

With H alone, a 10% change stayed in its band only when the stored count lay between the two targets, and every other 10% change within a band reran band search. The note "Frequency change from a band's count" gives that failure and a count at vdd/2, judged against CHECK_SPAN, that mended it for changes from the count. That count in turn sent every change ending more than 14.36% from the count to band search, and the note "Frequency change inside the band's window" gives that failure and the count at the window's edge that replaced it.

## Testbench cases

The self-checking logic bench (`python3 benches/logic/run.py --dir DIR`) runs five cases of the frequency change around the model at its design values. Each case also keeps the checks that every case has: LOCK never high while the frequency averaged over 256 reference cycles is more than 100 ppm from the N.F in force, and no model assertion. Settling is counted over 8 reference cycles, as in the model bench's settle figure, and dated at the end of the count.

| Case | Change | What must happen |
|---|---|---|
| retune | 11 + 4260/8192 (2.880 GHz) to 12 + 5505/8192 (3.168 GHz), 10% within band 11, 4.2% below and 5.3% above its stored count | band kept without band search, RANGE from the table, no GAIN preset and GAIN within 4 of its value before, LOCK low within 4 cycles, frequency within 100 ppm before LOCK returns, LOCK high at the end |
| band_change | from 2.880 GHz to 1% above the top of band 11's window (14 + 4767/8192, 3.645 GHz) | one count of the band with HOLD_HIGH high, which fails, then band search with HOLD high, lock in the next band, which is the nearer one, frequency within 100 ppm before LOCK returns |
| drift | a kept change to 98% of the highest target H keeps (12 + 7516/8192, 3.229 GHz), then the model's band_scale falls by 2×10⁻⁵ a reference cycle to 0.7 | lock lost in Run without band search, LOCK low, band search at the timeout, lock in a faster band at the right frequency |
| near_h | 12 + 4096/8192 (3.125 GHz) to 13 + 6144/8192 (3.4375 GHz) | the band is kept at once, counted at the window's edge or searched again as the spans and the model's band at the hold level decide, with the right hold high, a kept band must reach the target inside its window, and the loop locks at the new N.F with the frequency within 100 ppm before LOCK returns |
| moved_band | lock at 2.880 GHz, then band_scale falls to 0.92 with the loop in lock, then a change to 12% of the target above the stored count (13 + 5353/8192, 3.413 GHz), which the band reached at the window's top before it slowed | one count of the band at the window's top, which the slowed band fails, then band search, lock in a faster band at the right frequency |

The two write-order cases, n_first and f_first, are described in the note "Control logic". Their change from 16.0 to 13 + 6144/8192 keeps the band found for 16.0 after one count with HOLD_LOW high, because that band reaches 3.4375 GHz at the bottom of its window. Every case also fails if two holds are high at once.

The drift case moves the ring through the model's band_scale, a factor on every band's frequency that only the testbench sets. The model's bands reach from about 0.53 to 1.47 times their stored count between the rails, far beyond H, so the case slows the ring by 30%, more than the measured drift, to use up the band. The rate is far above a real die's, and it leaves the loop's tracking error near 30 ps.

Results from `python3 benches/logic/run.py` with the count at the window's edge (run folder /work/runs/i26/logic, RTL and model at its design values), with failures = 0:

| Case | Figure |
|---|---|
| retune | settled to 100 ppm 0.860 µs after UPDATE (retune_settle_us), LOCK back 2.714 µs after UPDATE, GAIN 2051 before and 2052 at relock |
| band_change | one count, then band 11 to band 12, settled 7.704 µs after UPDATE, LOCK back 9.562 µs after UPDATE |
| drift | lock lost 8509 cycles into the drift, ring at 0.8298 and VCTRL 0.570 V, band 14 found and locked 6075 cycles later, at most 40.42 ppm while LOCK was high |
| near_h | S at 3.0151 GHz, 12.29% from the target, between H (7.13%) and the reach (32.71%), and 265.8 counts at the window's top, so the band was counted there and kept; settled 1.868 µs and LOCK back 3.738 µs after UPDATE |
| moved_band | ring at 0.92, one count, then band 11 to band 13, settled 7.788 µs and LOCK back 9.662 µs after UPDATE |

retune_settle_us is computed from the model's trace of each reference edge by kerfrac/retune.py and must agree with the testbench's own count within one reference cycle. It is the figure to hold to the settle row's limit of 4 µs.

The whole bench took 41.7 s of CPU for its seventeen cases on this machine in that run.
