# Arbiter decision offset under mismatch

The arbiter is a NAND mutual exclusion element followed by a NAND set-reset latch (analog/bbpd.sp). Its offset is the FB lead on REF at which EARLY flips, measured by the pump bench over 20 seeds of 10 mV threshold mismatch (delvtrand on every transistor, numpy default_rng, seeds 1 to 20). The project row arbiter_offset allows 0.2 ps, the arbiter's share of the 1 ps static offset. Every figure in this note comes from the schematic.

## Where the offset comes from

A threshold offset on a device whose gate is REF or FB moves the instant at which that device turns on by the offset over the slope of the edge. Every fin on the pins also slows that edge, because the pins are driven by a 3-fin inverter pair that stands for the pad or logic driver. At ss each fin of gate on the pin adds about 0.4 ps to the 20-80% rise time of REF, and the driver alone accounts for about 1.4 ps of it (extra NMOS gates on both pins, /work/runs/arbiter/explore/ss_slew).

The share of each device class was found at ss by shifting the threshold of one class on the REF side and reading the difference of the two mutual exclusion outputs during regeneration, at zero lead, against the same difference per picosecond of lead (runs in /work/runs/arbiter/explore). The method agrees with a search for the flip within the resolution of the leads (0.30 against 0.29 ps for 20 mV on the request NMOS).

| Class (REF side) | Devices before | Offset before (fs/mV) | Devices after | Offset after (fs/mV) |
|---|---|---|---|---|
| Request NMOS (gate REF) | 4 | 14.5 | 5 | 9.3 |
| Cross-coupled NMOS | 4 | 7.3 | 8 | 5.9 |
| Request PMOS (gate REF) | 4 | 2.0 | 1 | 0.0 |
| Cross-coupled PMOS | 4 | 0.2 | 2 | 0.4 |
| Each latch device | 1 | below 2.5 | 1 | not measured |

With 10 mV on every device, the two halves give a predicted sigma of 0.115 ps before and 0.066 ps after. The request NMOS decide, and the request PMOS only loaded the pins, so the kept design moves the pins' gate load onto the devices that decide.

## Kept design (first attempt)

Each half has one request PMOS of 1 fin, five request NMOS of 1 fin in parallel, eight cross-coupled NMOS of 1 fin and two cross-coupled PMOS of 1 fin. The latch is unchanged, and the cell still has 40 transistors, so the seeded draws of every other cell, the pump's included, are the same as before. More request NMOS average more draws but slow the edge by about as much (six gave a sigma of 0.073 ps against 0.066 ps for five, twelve cross-coupled NMOS 0.074 ps against eight).

The figures below come from `signoff sim signoff/kerfrac.toml pfdcp --corner C` at f55fc3f, whose logs are kept in /work/runs/arbiter/sim_C_a1. The figures before are those of the clean-clone CI run of c584f82, with the seeded arbiter runs at 1.5 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| arbiter_offset_ps before | 0.223 | 0.385 | 0.149 |
| arbiter_offset_ps after | 0.173 (seed 9) | 0.170 (seed 20) | 0.092 (seed 9) |
| Seeds whose flip lies beyond the 0.1 ps leads, after | 1 | 7 | 0 |
| offset_ps (pump_offset), before and after | 1.530, 1.415 | 3.444, 3.232 | 0.867, 0.741 |
| offset_lock_ps, before and after | 0.281, 0.177 | 1.232, 1.018 | 0.185, 0.161 |
| reset_pulse_ps, before and after | 32.78, 32.88 | 39.68, 39.72 | 28.31, 28.06 |
| lockdet_sample_ps, before and after | 91.0, 91.2 | 114.0, 114.1 | 72.5, 72.6 |
| power_uw, before and after | 48.93, 48.98 | 42.70, 42.74 | 64.71, 64.72 |
| ref_spur_dbc, before and after | −94.5, −97.9 | −91.8, −91.7 | −87.4, −103.0 |
| ngspice CPU of the bench, before and after (s) | 196, 253 | 194, 232 | 190, 270 |

The pump's own figures (mismatch, currents, leakage, the seeded mismatch) did not move. The detector, lock sampler and lock runs load REF and FB with the arbiter, so their figures moved a little. The reference spur moved most, by up to 15.7 dB at ff, and stays far below its −33 dBc limit. The reset pulse at ss rose by 0.04 ps and is 0.28 ps under its 40 ps ceiling.

The bench runs after were made with the load average near 9 on 8 cores, against CI's load, so the CPU figures are not comparable with those before. At equal load the 20 seeded arbiter runs at ss took 85.7 s at 1.5 ps and 122.7 s at 1 ps (/work/runs/arbiter/arb_ss_a1_1p5 and arb_ss_a1_1p), so the bench should take about 40 s more a corner in CI, about 235 s against its 400 s budget.

At the crossings the seeded arbiter runs alone (the bench's own function, 1 ps) gave 0.189 ps at ff_hot, 0.158 ps at ss_rc_low, 0.185 ps at ss_cold and 0.090 ps at ff_rc_high (/work/runs/arbiter/arb_CROSSING_a1_1p), against 0.39 and 0.30 ps before at 1.5 ps at the first two. The whole pump bench was not run at the crossings.

### Margin

The row is met, but with little margin at ss and ff_hot. The leads are 0.05, 0.1, 0.2, 0.4 and 0.6 ps each way, and the figure is the middle of the two leads, read at the pins, that bracket the flip. Every seed whose flip lies between the 0.1 and 0.2 ps leads therefore reads about 0.15 ps plus the shift of its pins (below). At ss, seed 20 reads 0.170 ps at 1 ps, 0.189 ps at 0.5 ps and 0.196 ps at 0.25 ps (/work/runs/arbiter/arb_ss_a1_0p5 and arb_ss_a1_0p25), so the true figure at ss is close to 0.20 ps.

### Other duties

Measured in one arbiter deck at each corner, at 0.5 ps, with the bench's drivers and EARLY's load (/work/runs/arbiter/explore/duty_C_base and duty_C_new):

| Figure | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| REF 20-80% rise at the pin (ps) | 3.36, 2.93 | 4.74, 4.00 | 2.60, 2.34 |
| REF to EARLY, FB 0.6 ps early (ps) | 15.0, 13.0 | 22.6, 19.7 | 10.4, 9.0 |
| REF to EARLY, REF 0.05 ps early (ps) | 28.2, 26.1 | 41.5, 38.2 | 20.0, 18.5 |
| Output released after REF falls (ps) | 4.3, 14.1 | 5.9, 20.0 | 3.2, 10.4 |
| Supply power at one decision a nanosecond (µW) | 1.02, 1.04 | 1.02, 1.00 | 1.07, 1.11 |

The pins carry 6 fins of gate instead of 8, EARLY comes 1.4 to 3.3 ps sooner, and the power is the same within 4%. The winning output returns high more slowly after its request falls, because a single PMOS fin now pulls it up, which is far inside the 4 ns reference period. The loop bench runs the arbiter inside the whole loop. At tt (`signoff sim signoff/kerfrac.toml loop --corner tt` at f55fc3f, log in /work/runs/arbiter/sim_loop_tt) its rows moved as follows against the clean-clone CI run of c584f82:

| Figure | Before | After |
|---|---|---|
| lock_error_ps | 1.398 | 1.372 |
| count_errors, sign_errors | 0, 0 | 0, 0 |
| cancel_error_ps | 1.890 | 1.864 |
| power_mw | 7.2079 | 7.2079 |
| model_error_pct | 2.07 | 2.11 |

## Second and third attempts, not kept

Both were run at ss only, with the bench's seeded arbiter runs alone at 1 ps.

| Attempt | Why | Worst offset at ss | Run folder |
|---|---|---|---|
| Inverter pair in front of each request (three 1-fin inverters, then two), so that both device types of the first inverter decide and the element sees a sharper edge | A trip point averages NMOS and PMOS draws, for the same pin load | 0.532 ps | /work/runs/arbiter/arb_ss_a2_inv_1p |
| Kept sizes with each request NMOS at the top of its stack, next to the output | The sensitivity runs gave 8.9 against 9.3 fs/mV for the request NMOS | 0.301 ps (seed 9) | /work/runs/arbiter/arb_ss_a3_top_1p |

The inverters add their own offsets, and each sees an edge not much sharper than the pin's, so the sum is larger. With the request at the top, its drain swings with the output and pulls its pin harder through the gate-drain capacitance, so the pins' shift grows and seed 9 crosses the 0.2 ps lead. rvt request devices were also tried in the sensitivity runs and raised the predicted sigma from 0.066 to 0.095 ps.

## Step of the seeded runs

The figure rose at ss from 0.30 ps (clean-clone run of 23f3ff4, seeded arbiter runs at 2 ps) to 0.385 ps (c584f82, 1.5 ps) because of step accuracy, not the arbiter. Seed 20, the worst in both runs, gives −0.302 ps alone at 2 ps, as in the earlier run. Seed 20 of the old design, run alone at each step (/work/runs/arbiter/explore/ss, runs s20_*), flips between the same two leads at every step, but those leads are read from the simulated edges at the pins:

| Largest step | −0.4 ps lead read as | −0.2 ps lead read as | Figure |
|---|---|---|---|
| 2 ps | −0.393 | −0.211 | −0.302 |
| 1.5 ps | −0.490 | −0.280 | −0.385 |
| 1 ps | −0.433 | −0.230 | −0.332 |
| 0.5 ps | −0.451 | −0.244 | −0.348 |

Over all ten leads of this seed, 1.5 ps moves a lead by up to 0.04 ps against 0.5 ps and 2 ps by up to 0.08 ps. At 1 ps the leads and the figure move by 0.02 ps or less, in every case compared (seed 20 of the old design at ss, seeds 8, 9 and 20 of the old design at tt, seven seeds of the kept design at ss). At tt the old design read 0.223 ps at 1.5 ps, 0.200 ps at 1 ps and 0.189 ps at 0.5 ps. The seeded arbiter runs now start at 1 ps. Note that 1 ps reads 0.01 to 0.02 ps lower than 0.5 ps at ss and 0.01 ps higher at tt, so the bench's figure is good to about 0.02 ps.

The leads read at the pins also differ from the sources' leads by a few hundredths of a picosecond even at 0.5 ps (0.04 ps for seed 20), because the seeded request devices load REF and FB unequally. This is a real part of the arbiter's offset. In each of the seven worst seeds of the kept design at ss it adds 0.01 to 0.04 ps to the figure (0.5 ps runs).

## EARLY after FB falls

With FB high for 0.6 ns and REF for 2 ns, FB 5 ps early, EARLY is high 0.4 and 0.8 ns after REF and low from 1.2 ns on, in the old design at ss and in the kept design at tt and ss (/work/runs/arbiter/explore/ss_late, late_tt and late_ss). Once FB falls, the mutual exclusion element grants the REF request that is still high, and the latch follows that grant. EARLY is therefore right only while FB is high. The logic samples it on FBCLK, near FB's rising edge, so the loop is not affected today, but EARLY valid 1 ns after REF (Architecture, Blocks) does not hold when FB is narrower than 1 ns, and sampling on REF's falling edge would read the wrong sign whenever FB won. The latch must then take only the first grant after both requests have been low.

## With the latch that holds its decision

The latch behind the element now sets only while REF is high and resets only while FB is high (see "Sampling EARLY"), which adds one 1-fin gate pair on each of REF and FB and twelve devices ahead of the pump in the bench's netlist, so every seed draws anew. The pump bench with both changes, the new bias and the logic's ICP table (`python3 benches/pfdcp/bench.py --corner C`, commit 85da43f, run folders /work/runs/sign/pfdcp2_tt, pfdcp2_ss and pfdcp2_ff, schematic) gave an arbiter offset of 0.151, 0.195 and 0.104 ps at tt, ss and ff against 0.2 ps, so the row is met at every corner, with 2.5% to spare at ss. The same bench with the element before this change and the new latch gave 0.359, 0.352 and 0.293 ps (the early-sampling branch's runs). The crossings were not run with both changes.

## The settling run at ff

Before the holding latch, the first attempt stopped the loop bench's settling run at ff with "Timestep too small" at 58.70 ns, as FB rose a few picoseconds ahead of REF. Just before the stop FB's edge kicked the two outputs of the element up to 0.747 and 0.754 V, above the 0.735 V supply, and with one PMOS fin each they are held high less firmly than by four. That run was made on a branch without the holding latch (decks and log in /work/runs/arbiter/loop_ff_debug). With the latch, whose set and reset gates now sit between the element and the hold latch, the whole loop bench at ff ran to the end (`python3 benches/loop/bench.py --corner ff`, commit 969b40d with the ICP table and the new bias, run folder /work/runs/sign/loop_ff, schematic): lock_error_ps 0.81, model_error_pct 2.38, count_errors 0, sign_errors 0 and cancel_error_ps 2.71, in 1301 s of CPU. Whether the collapse came from the weaker pull-up or only from the step sequence that the changed element gave was not settled, so the settling run at ff is the run to watch if this cell changes again.
