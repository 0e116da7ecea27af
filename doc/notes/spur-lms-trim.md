# Spur bench: LMS trim and near-integer channels

## Design

The fractional spur row (frac_spur) is judged after the LMS trim, so the spur bench now runs the trim. The model is built with the logic's own LMS (rtl/lms.sv, with TB_LMS in benches/model/tb_model.sv), wired as in kerfrac_logic: EARLY from the model's arbiter, the accumulator's MSB, FBCLK. GAIN starts at its reset value, 2048, and the LMS starts 1 µs into the run, once the loop has locked. The model carries the worst seed of the pump bench's mismatch run, measured in the spur bench itself at its own ICP (20 seeds, pump at three VCTRL levels and the arbiter, about 100 s of CPU at ss and ff). The arbiter's threshold is given the sign that adds its offset to the pump's, so the model's static offset is the one the pump row bounds.

The fit now measures, at the corner, what the model had as design values:

| Model value | Design value | Fitted from | tt | ss | ff |
|---|---|---|---|---|---|
| Reset pulse (PLL_T_RESET) | 32 ps | pump bench's detector run at the chosen ICP | 32.8 ps | 39.7 ps | 28.3 ps |
| Lock sampler delay (PLL_LOCK_SAMPLE) | 90 ps | same run, REF to the sampler's delayed clock | 91.0 ps | 114.0 ps | 72.5 ps |
| RANGE step (PLL_DTC_RANGE_STEP) | 190 ps | code 0 at the neighbouring RANGE at 3.08 GHz | 98.8 ps (0 to 1) | 178.2 ps (0 to 1) | 54.7 ps (1 to 2) |
| Converter latency and span | one for every N | codes 0 and 127 at each channel's frequency and RANGE | 531.8 to 631.4 ps | 882.0 to 882.2 ps | 372.8 to 427.8 ps |

The RANGE step is about half the design value at tt and less than a third at ff, so a fixed 190 ps would have put a RANGE change in the model 90 to 135 ps off. The step is taken between the in-use setting and its neighbour only, and applied to every setting.

The spectrum now reads every line down to the fraction's pattern frequency, fref gcd(F, 8192)/8192, less half a bin (kerfrac.phase_spectrum.lowest_line). The residues repeat every 8192/gcd(F, 8192) cycles, so no line of the pattern or of its folded harmonics lies below it. It is 0.244 MHz at F = 8, 4088, 4104 and 8184 and 0.977 MHz at F = 2592. The old fixed 0.75 MHz left out the F = 8 pattern's own line.

The worst spur over four channels, 11 + 8184/8192, 12 + 8/8192, 12 + 4088/8192 and 12 + 4104/8192 (near an integer and near a half, from either side), is printed as near_spur_dbc with no limit. The four lie within 2.6% of the all-code run's 3.079 GHz, so its INL stands for theirs. Each gets its own band, VCTRL, RANGE, latency and span, but the ICP chosen at 12 + 2592/8192.

## Results

The spur bench runs are `signoff sim signoff/kerfrac.toml spur --corner C` from the worktree at commit 5950c4f, copied to /work/runs/spur2 (spur_tt_command.log, spur_ss_command.log, spur_ff_command.log). The later commits change only the channel decks' names in the spur bench. Every figure is the model's, with the bands, pump, detector, arbiter, filter and converter simulated on the schematic at the corner. "Before" is the clean-clone CI run of c584f82, where GAIN was preset to round(2048/span), the model had no offsets beyond the nominal pump mismatch, and lines were read from 0.75 MHz.

| Spur bench | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| frac_spur_dbc (row: at most −32, stretch −38) | −64.17 | −50.48 | −71.39 | −53.77 | −57.88 | −60.77 |
| Spur with GAIN held at 2048 (dBc) | not run | −57.30 | not run | −60.88 | not run | −61.04 |
| GAIN (preset, or at the end of the trim) | 2037 | 2051 | 2040 | 2047 | 2037 | 2055 |
| GAIN over the 4096-cycle record | 2037 | 2045 to 2054 | 2040 | 2042 to 2050 | 2037 | 2049 to 2060 |
| Worst seed, static offset | not run | 20, 2.200 ps | not run | 20, 3.118 ps | not run | 20, 1.388 ps |
| LMS dead zone, 2 offset / T (words) | | ±28 | | ±39 | | ±18 |
| near_spur_dbc | not run | −24.12 | not run | −26.75 | not run | −22.40 |
| CPU (s) | 602 | 799 | 603 | 916 | 886 | 1276 |
| of which the all-code converter run (s) | 559 | 498 | 543 | 573 | 840 | 902 |

frac_spur meets its row and its stretch at every corner after the trim, by 18.5 dB at tt, where it is worst. At tt and ss the trim costs 7 dB against GAIN held at 2048. Inside the dead zone GAIN walks a sawtooth of 8 to 11 words about its mean, one step each cycle, and that walk adds lines at 1 to 3 MHz. The trim ends near 2048, not at the span's word (2040 at ss, 2037 at ff), because the offset, not the span error, decides EARLY inside the dead zone. Note that at F = 2592 every residue is a multiple of 32, so a GAIN up to about 0.2% high changes no code, while any GAIN below 2048 lowers about half the codes by one.

The bench's other runs cost 301, 343 and 374 s at tt, ss and ff besides the all-code run (92 to 115 s for the 20 seeds, 22 to 27 s for the detector, 16 to 21 s for the RANGE step, 17 to 30 s for each channel's converter, 16 to 23 s for the one more band curve that band search visits, and 30 to 50 s of Python and model runs). The ff run used 1276 s of its 1500, with the all-code run 62 s above CI's. In these runs two channels with the same RANGE at 3.00 GHz shared a deck name, so the bench's list of runs showed one of them (the total is taken from the process and counts both); each channel's deck is now named by its frequency to 10 kHz. A rerun at tt on commit 232c7f9, with those names (/work/runs/spur2/spur2_tt_command.log), printed the same four figures to the last digit in 701 s of CPU, 427 s of it the all-code run.

The model bench also takes the converter's latency at each N.F and band of its sweep over N, where one latency served every N. The fit measures codes 0 and 127 at 2.0 and 4.0 GHz, each at the RANGE of the band picked there, brings them and the 3.08 GHz latency to one RANGE with the measured step, and interpolates in the oscillator period (model/fit.py, latency_at). Brought to one RANGE, the latency moved by under 4 ps from 2.0 to 4.0 GHz at every corner, so the RANGE sets it. A lone code 0 at the fit's 2 ns spacing gave doubled FB pulses at 2.0 GHz and ss (the first try of these runs, /work/runs/spur2/model2_ss_failed_command.log), four periods apart, closer than any loop at 2.0 GHz puts them, so those runs take codes 0 and 127 at the converter bench's 2.3 ns.

The model bench runs below are `signoff sim signoff/kerfrac.toml model --corner C` at commit 4253485 (/work/runs/spur2/model3_tt_command.log and the like). "Before" is again the CI run of c584f82.

| Model bench | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Latency at 2.0, 3.08 and 4.0 GHz (ps) | | 734.9 (RANGE 2), 532.4 (0), 531.7 (0) | | 881.9 (0), 882.1 (0), 881.6 (0) | | 478.6 (3), 372.9 (1), 372.9 (1) |
| Loop delay over the sweep (ns) | 2.532 | 2.532 to 2.833 | 2.882 | 2.882 to 3.060 | 2.373 | 2.318 to 2.481 |
| bw_min_mhz | 4.0181 | 4.0181 | 4.9428 | 4.9430 | 4.3285 | 4.3245 |
| bw_max_mhz | 6.5156 | 6.5575 | 7.3664 | 7.3664 | 6.4055 | 6.4100 |
| pm_min_deg | 61.013 | 61.013 | 58.912 | 58.810 | 56.111 | 56.168 |
| settle_us | 0.8524 | 0.8523 | 1.2487 | 1.2487 | 0.5883 | 0.5883 |
| jitter_ps | not judged | not judged | 1.835 | 1.845 | not judged | not judged |
| CPU (s) | 126 | 166 | 145 | 240 | 176 | 240 |

The bandwidths move by at most 0.6% and the least phase margin by 0.1°, all with wide margins to their rows. The CPU rises by 40 to 95 s: the detector run, the RANGE step and the two end-frequency runs. The jitter at ss rises by 0.5% because the pump's noise is scaled by the measured reset pulse (39.7 ps) in place of 32 ps. settle_us comes from the model's frequency step, which uses one latency at both ends.

## With EARLY sampled on REF's falling edge

The runs above used the LMS as it was before EARLY moved to REF's falling edge (note "Sampling EARLY"). With the present LMS, which takes EARLY on REF's falling edge and pairs it with the residue of the same feedback edge, the spur bench at ff (`python3 benches/spur/bench.py --corner ff`, commit 3976a24, run folder /work/runs/sign/spur_ff, model) gave −61.26 dBc with GAIN held at 2048 and −44.49 dBc after the trim, with GAIN at 2047 at the end and 2043 to 2054 over the record, against −60.77 dBc after the trim in the run above. The dead zone for the worst seed's offset was ±0.56% (±12 words) and the span error +0.52%, so GAIN wanders across the whole dead zone and the trim costs 17 dB against holding 2048 at this corner. The row still passes with 12.5 dB to spare (6.5 dB against the stretch limit). near_spur_dbc was −22.27 dBc. The bench took 995 s of CPU. tt and ss were not run by hand with the present LMS, and CI's run gives them.

## Failure: the LMS runs GAIN away near an integer

### What was seen

At 11 + 8184/8192 and 12 + 8/8192 the LMS does not stop. At ff, GAIN went from 2048 to 2265 at 12 + 8/8192 and to the floor, 1792, at 11 + 8184/8192 within 20 µs, and the spur over the record read −23.6 and −22.4 dBc, 10 dB above the −32 dBc of the specified row. At ss, 12 + 8/8192 read −26.75 dBc with GAIN swinging between 2048 and 2111 within each pattern, and 11 + 8184/8192 drifted from 2048 to 1921 (−33.49 dBc). At tt the two read −24.12 and −27.87 dBc. The near-half channels trim like the specified one (−44.3 and −43.4 dBc at ff, −51.4 and −54.0 dBc at ss).

### Cause

Near an integer the residue ramps slowly (8/8192 a cycle), its MSB changes twice in each 1024-cycle pattern, and the activity gate admits 64 updates after each change. One change is the slow crossing of one half. There the loop, which follows a ramp without error, leaves only the static offset at the detector, so EARLY holds one value and all 64 updates step GAIN the same way. The other change is the wrap, a step of (GAIN error) times T that the loop removes within about 10 to 20 cycles, and only those updates see the gain error. The offset's updates outnumber them, so GAIN drifts each pattern by up to 64 words less what the wrap returns (at ff, 12 + 8/8192: +51 and −27 in the first pattern, about +47 a pattern over 19 µs). The direction follows the offset's sign and the side of the integer. Model runs by hand on the ff fit of 627884b (/work/runs/spur2/near) with the pump mismatch and the arbiter's offset both set to zero ran away the same way (2048 to 2185 at 12 + 8/8192, to 1945 at 11 + 8184/8192 in 20 µs), so any offset that is left, however small, decides EARLY at the slow crossing. With both offsets' signs reversed the drifts reversed (to 1875 and 2171). At 11 + 8184/8192 at ff GAIN reached 1792 and stayed within a step of it to the end of the run. CAL_FAIL fires after 1024 clipped updates net of the others, which no run here was long enough to show.

### Status

Mended in the LMS's activity gate, which now holds GAIN within 576/8192 of an integer, where the residue's pattern is slow enough for the loop to follow (note "LMS near an integer channel"). The near-half channels still trim.

## Limits of the runs

- The INL of every channel is the one measured at 3.08 GHz.
- The near channels take the ICP chosen at 12 + 2592/8192, pending the logic's ICP table.
- The model applies the worst seed's largest mismatch share (at vdd − 0.2 V at every corner) at every VCTRL, which is pessimistic at the channels' VCTRL of 0.27 to 0.40 V.
- The model's own frequency step (settle_us) still uses one converter latency, and a RANGE change in it moves the latency by the one measured step.
