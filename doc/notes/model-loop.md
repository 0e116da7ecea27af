# Loop model and budget

The loop model, model/pll_model.sv, is an event-driven real-number model of the detector, pump, filter, preset, oscillator, divider, phase3, converter, arbiter and lock sampler. The RTL closes its loops around it. It runs in Icarus (`iverilog -g2012`) and in Verilator (`--binary --timing`), and both give the same trace to the last digit. Time is in seconds (`timescale 1s / 1fs`), so every delay is written in seconds.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref_clk | out | 250 MHz reference, made by the model |
| fbclk | out | P1, one oscillator period after the divider edge, high for two periods |
| early | out | FB rose before REF by more than the arbiter's offset, valid 50 ps after the later edge |
| phase_ok | out | UP sampled after REF and DN sampled after FB were both low |
| band[3:0] | in | Oscillator band |
| icp[3:0], cp_en | in | Pump current ICP_UNIT × (ICP + 1), and its enable |
| hold | in | VCTRL and C1 pulled to vdd/2 with a 15 ns time constant |
| mod[4:0] | in | Modulus, read when the count ends, so a value set at FBCLK applies to the cycle in progress |
| residue[6:0], range_bits[1:0] | in | Converter code, taken at the divider edge, and interpolator bank |

## Observation

| Variable | Meaning |
|---|---|
| vctrl | Voltage on C2 |
| freq_hz | Oscillator frequency over the present period |
| phase_error_s | FB minus REF of the last pair of detector edges (positive when FB is late) |
| freq_avg_hz | Oscillator cycles over the last reference period |
| freq_window_hz | Oscillator cycles over the last eight reference periods |
| osc_cycles | Oscillator edges since time zero |
| assert_failures | Count of failed checks |

A testbench that checks LOCK against the 100 ppm rule should read freq_window_hz. A single reference cycle carries the residue's truncation and the pump's proportional kick, which reach about 100 ppm at times in a locked loop.

With `+pll_trace=FILE` the model writes one line at each reference edge: time, VCTRL, phase error, freq_avg_hz, oscillator cycles and band. `+pll_vctrl=V` sets the starting VCTRL. With `+pll_pairs=FILE` it writes one line for each pair of detector edges as the pair completes: the REF edge, the FB edge and FB minus REF. A trace line shows the error of the last completed pair, which is the previous cycle's when FB is late, so a comparison cycle by cycle reads the pair file.

## Operation

The filter state (the voltages on C1 and C2) is updated exactly at every event. Under a constant current I into VCTRL the total charge grows as I t, and the difference between the two capacitor voltages relaxes to I R1 C1 / (C1 + C2) with the time constant R1 C1 C2 / (C1 + C2). The pump current fades linearly to zero within 0.1 V of either rail, as a real current source loses its headroom. The oscillator takes one event a period, with its frequency read from the band curve at VCTRL half a period ahead. Outside the window (0.2 V to vdd − 0.2 V) a band curve continues along its slope at the window's end.

The detector raises UP at REF and DN at FB and clears both T_RESET after the later edge. The up current is ICP_UNIT × (ICP + 1) × (1 + MISMATCH/2) and the down current has (1 − MISMATCH/2), so the static offset of the pump (mismatch times the reset pulse) comes out of the loop itself. The converter delays the divider edge by DTC_LATENCY + (RANGE − DTC_RANGE) × 190 ps + T × (DTC_GAIN × code + INL(code)) / 128, plus a bow term that peaks at DTC_BOW in mid-code, where T is the present oscillator period.

The reference starts at REF_START or, with REF_ALIGN set, at the first feedback edge plus REF_ALIGN_OFFSET. REF_STEP delays every reference edge from REF_STEP_AT on.

## Checks

The model counts and prints a failure when VCTRL leaves the supply by more than 1 mV, when MOD is below 8 or unknown, and when BAND, ICP, CP_EN, HOLD, RESIDUE or RANGE is unknown where it is used. It uses `$display` rather than `$error`, because `$error` stops a Verilator run. A bench must read the count at the end of the run.

## Parameters

Every real parameter defaults to its design value. model/fit.py writes pll_model_fit.svh, which holds one macro for each fitted value and the statements that load the band curves and, for the spur bench, the converter's INL table. Compile with `-DPLL_MODEL_FIT -I<folder>` to use it:

```
iverilog -g2012 -DPLL_MODEL_FIT -I run/tt -o tb model/pll_model.sv rtl/dsm.sv rtl/scaler.sv tb.sv
```

| Macro | Design value | Fitted from |
|---|---|---|
| PLL_VDD | 0.7 V | corner supply |
| PLL_ICP_UNIT | 2.5 µA | pump run at the chosen ICP, VCTRL = vdd/2 |
| PLL_MISMATCH | 0 | same run, (up − down) / mean; in the spur bench, the worst seed's share |
| PLL_T_RESET | 32 ps | reset pulse of the pump bench's detector run at the chosen ICP |
| PLL_LOCK_SAMPLE | 90 ps | lock sampler's delay after REF in the same run |
| PLL_BBPD_OFFSET | 0 | in the spur bench, the worst seed's arbiter offset |
| PLL_R1, PLL_C1, PLL_C2 | 6 kΩ, 30 pF, 1.5 pF | filter deck times rscale and cscale |
| PLL_DTC_LATENCY, PLL_DTC_GAIN, PLL_DTC_BOW | 0.9 ns, 1, 0 | converter through phase3 at codes 0, 64 and 127 |
| PLL_DTC_RANGE | 1 | the logic's RANGE table at the fitted band and N |
| PLL_DTC_RANGE_STEP | 190 ps | code 0 at the neighbouring RANGE (one higher, or 2 from RANGE 3) |
| PLL_BAND_CURVES | 16 bands of a capacitor-bank law | staircase runs of the bands in use |

## Fit

The fit runs band 11 and then every band that the logic's band search (kerfrac.ring.band_search) visits at N = 12 + 2592/8192 and at N.F = 8.0 and 16.0, each counted from its own frequency at mid-window (vdd/2) and the N.F in force. It then runs every band between the bands picked at 8.0 and 16.0, so exactly the bands that band search picks for 2.0 to 4.0 GHz are fitted. Each band gets one staircase run at 0.2 V, mid-window and vdd − 0.2 V, and a quadratic through the three points. Bands outside the fitted ones are scaled from the nearest fitted band by the mean step between fitted bands (see "Band choice in the oscillator bench").

ICP comes from the logic's table (rtl/icp_table.sv) at the fitted band and N, as the chip sets it (see "Pump current table"). The pump is run at that code, and the model's unit current is that current over ICP + 1, because the pump's current does not scale with ICP + 1 (at tt, 9.37 µA at ICP 3 against 8.57 µA from the unit at ICP 7). The budget sweep takes each row's ICP from the same table at that row's band and N, with the current measured at that code. RANGE comes from the logic's own table (rtl/range_table.sv) at the fitted band and N, never from the corner.

## Budget

model/budget.py takes the loop in the phase domain, G(s) = Icp Kvco Z(s) / (N s) e^(−s τ), with Kvco in Hz/V, Z(s) the impedance of R1 + C1 with C2 in shunt, and τ half a reference period plus the converter's latency at that N.F and band. The bench evaluates every N.F from 8 to 16 in steps of 0.25, and N + 8191/8192 for every N, where a column of the ICP table ends, and at each every fitted band whose window holds the frequency. The latency there comes from code 0 at 3.08 GHz, 2.0 GHz and 4.0 GHz, each at the RANGE of its band, brought to one RANGE by the measured RANGE step, interpolated in the oscillator period, and moved by the step to the RANGE that the table gives at that band and N (model/fit.py, latency_at). The closed-loop bandwidth is the −3 dB point of G / (1 + G), found above the peak.

The settling time is measured on the model's trace after a 10% step of N.F within the band that serves N = 12 + 2592/8192. The frequency is counted over eight reference cycles, and the time is taken from the step to the end of the last window that lies outside 100 ppm.

## Jitter

The jitter is an estimate from simulated sensitivities and device noise, never from a noiseless run. Its row is judged at ss only, so the bench makes the sensitivity and noise runs, and prints jitter_ps, only at a corner where the limits file judges that row. The oscillator's impulse sensitivity comes from one transient of the ring (the oscillator testbench of the oscillator bench, with ring1p brought out of the cell) at the band and VCTRL of N = 12 + 2592/8192. Twenty charge kicks of 10 fC, each 4 ps wide, enter ring1p three periods apart, stepped by a twentieth of a period across the cycle. Each kick's phase shift is read from the rising edges 1.5 to 3 periods after it. The noise comes from .noise (default solver, because KLU breaks .noise) on one ring stage with its inputs and outputs forced to their values at twelve points of the cycle, as the short-circuit current into the output node. A fit of white plus 1/f noise at each point feeds the usual cyclostationary sums: white noise through the rms of sensitivity times noise, flicker through the square of the mean of sensitivity times the noise's root. The eight ring nodes are taken as alike. The shift of each kick, the bias points and these sums are computed by model/phase_noise.py, which has its own known-answer tests.

The pump's noise current comes from .noise with both switches on, as during the reset pulse, scaled by the reset pulse over the reference period. R1 adds its thermal noise. The reference floor (−150 dBc/Hz) and the converter's own jitter (0.5 ps rms, its block budget) are assumed. Each source is shaped by the fitted loop and integrated from 10 kHz to 100 MHz.

## Fractional spur

benches/spur/bench.py fits the bands that serve N = 12 + 2592/8192 and four near-integer and near-half-integer channels (11 + 8184/8192, 12 + 8/8192, 12 + 4088/8192 and 12 + 4104/8192), the pump, the detector and all 128 converter codes in one stepped transient at 3.08 GHz. The INL of each code, in LSB of T/128 about the line through codes 0 and 127, goes into the model's include. Each channel also gets codes 0 and 127 at its own frequency and RANGE, which give its latency and span, and the INL of the all-code run is used at every channel. The pump's ICP is the one chosen for 12 + 2592/8192 at every channel.

The bench then repeats the pump bench's mismatch run at its own ICP: 20 seeds of delvtrand (10 mV) on the pump, detector, bias and arbiter, the pump at 0.2 V, the specified channel's VCTRL and vdd − 0.2 V, and the arbiter's decision offset. The seeded netlist is drawn from the pump bench's cells in its order, so each seed draws the same offsets as there. The seed with the largest static offset (its largest mismatch share times the fitted reset pulse, plus its arbiter offset) is carried into the model, with the arbiter's threshold given the sign that adds to the pump's offset.

The model runs with the logic's own LMS (rtl/lms.sv, built in with TB_LMS) between EARLY and the accumulator's MSB, as in kerfrac_logic. GAIN starts at 2048. The specified channel runs twice: with GAIN held at 2048, recorded from 1 µs, and with the LMS started at 1 µs and recorded from 4 µs. Each near channel runs with the LMS only. A record is 4096 reference cycles. The output phase is the oscillator's phase at each reference edge, less N.F cycles a reference period and less its own mean frequency. kerfrac/phase_spectrum.py takes its spectrum through a flat-top window, which reads a tone's level within 0.01 dB wherever it falls, and converts a phase tone of β radians peak to a sideband of β/2. The figure is the strongest line from the fraction's pattern frequency, fref gcd(F, 8192)/8192 less half a bin, to 125 MHz. That is 0.244 MHz for F = 8 and 0.977 MHz for F = 2592. Reference edges that are missing, doubled or out of order, a record shorter than 4096 cycles, and a GAIN log that stops early or leaves 1792 to 2304, make the measurement fail.

frac_spur_dbc is the specified channel after the trim. The bench also prints frac_spur_untrimmed_dbc (GAIN held at 2048), gain_trimmed (GAIN at the end of the record) and near_spur_dbc (the worst of the four near channels), which no row judges. See "Spur bench: LMS trim and near-integer channels" for the runs.

## Results

The figures below come from `python3 benches/model/bench.py --corner <corner>` run by hand at each corner. The band curves, pump current, converter transfer, impulse sensitivity and device noise are schematic runs, and the figures are the model's.

| Fitted | tt | ss | ff |
|---|---|---|---|
| Bands fitted for 2.0 to 4.0 GHz | 7 to 13 | 10 to 14 | 0 to 11 |
| Band and VCTRL at N = 12 + 2592/8192 | 11, 0.354 V | 13, 0.297 V | 8, 0.344 V |
| Kvco there (GHz/V) | 4.50 | 3.74 | 4.38 |
| ICP, and its measured current (µA) | 3, 9.37 | 4, 9.79 | 3, 11.85 |
| Converter latency at 3.079 GHz (ps) | 532 | 882 | 373 |
| Converter span over 127/128 T | 1.0066 | 1.0034 | 1.0056 |
| Free-running oscillator at 1 MHz (dBc/Hz) | −99.3 | −95.4 | −97.5 |

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz | 3.57 | 4.34 | 3.97 |
| bw_max_mhz | 5.41 | 6.28 | 5.49 |
| pm_min_deg | 60.1 | 60.5 | 54.8 |
| settle_us | 0.82 | 1.22 | 0.69 |
| jitter_ps (estimate) | 1.81 | 2.01 | 1.78 |
| Crossover, least against 3.5 MHz | −32% | −21% | −25% |
| CPU of the bench (s) | 414 | 395 | 694 |

The least bandwidth and margin fall where a band runs near the bottom of its window and its gain drops (band 13 at 0.201 V at tt, band 11 at 0.206 V at ff). Band search would pick the band below there, but the sweep takes every band whose window holds the frequency. The 100 ps phase step starts at −98.8 ps at tt and −99.3 ps at ss and ends within 1.3 ps of lock.

The jitter shares at tt are 0.60 ps from the oscillator, 0.38 ps from the pump, 1.66 ps from R1, 0.08 ps from the reference floor and 0.12 ps from the converter. At ss they are 0.98, 0.38, 1.72, 0.07 and 0.12 ps, and at ff 0.70, 0.99, 1.29, 0.08 and 0.12 ps. R1's thermal noise (10 nV/√Hz on a gain of about 4 GHz/V) leads, ahead of the oscillator that the plan expected to lead.

At ff the band walk covers twelve bands (0 to 11), and most staircase runs and the sensitivity run need a second try at 1 ps, so the bench takes 694 s against its 8-minute budget. The pump's operating point at full supply converges at ff only with a 1 GΩ shunt on every node (`.options rshunt=1e9`), which adds a thousandth of the pump's own noise. The tt and ss runs above were made before that option was added.
