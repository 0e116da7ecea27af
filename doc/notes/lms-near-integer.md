# LMS near an integer channel

## Failure

A 10% change onto a channel near an integer never settled once the LMS ran. The model bench's case (project row retune_near_integer) presets the band whose count lies nearest both ends, starts at 12 + 926/8192, and writes 11 + 64/8192 through UPDATE with LMS_EN set, with the logic's RTL around the model fitted at the corner. With the activity gate of the time GAIN walked to 2077, 1937 and 2295 at tt, ss and ff within 20 µs of UPDATE, and at ff the frequency counted over 8 reference cycles stayed up to 541 ppm off from 11 µs to the end of the record (model bench case on the fits of /work/runs/retune21/model_tt, model_ss and model_ff, RTL of commit 16eec1f).

## Cause

The gate admitted an update whenever the residue's sign had taken both values within the last 64 updates. At 11 + 64/8192 the residue's MSB stays the same for 64 updates at a time, so the gate admitted nearly every update, although the pattern's fundamental, 1.95 MHz, lies inside the loop's bandwidth. The loop follows the residue's slow ramp, so at the crossing of one half only the static offset decides EARLY, and GAIN steps the same way for many updates in each pattern. The note "Spur bench: LMS trim and near-integer channels" records the same walk at 11 + 8184/8192 and 12 + 8/8192, with offsets of either sign and with none.

## Fix

The first attempt met the row. The LMS now trims only while, over the last 64 updates, the residue's sign has changed at least every 8 updates (parameter RUN_UPDATES of lms). A run of 8 updates of one sign sets a counter to zero, and the trim resumes 64 updates after the last such run. The MSB's runs last about 4096/F updates, so GAIN is held within 576/8192 of an integer and in integer mode, the trim runs on every update from 586/8192, where the pattern's fundamental is 17.9 MHz, at least 2.5 times the widest closed-loop bandwidth of the sweep (7.1 MHz), and it runs part of the time between the two. Near a half the MSB changes at almost every update, so those channels trim as before.

A sweep of the LMS alone in the model fitted at each corner (tb_model with the logic's LMS from GAIN = 2048, 20 µs, a pump mismatch and an arbiter threshold whose offsets add, 1.3 ps at ff, 1.8 ps at tt and 3.4 ps at ss, both signs, run folders /work/runs/retune21/gate) chose 8 over 4. With 8, every channel from 12 + 586/8192 to 12 + 7606/8192 that was run kept GAIN within a span of at most 21 words over the last 8 µs and the frequency within 50 ppm, and 12 + 512/8192 (and 12 + 7680/8192, run at ff) never moved GAIN. At the partly gated 12 + 580/8192 and 12 + 7612/8192 at ff GAIN stayed within 2009 to 2049 and the frequency within 42 ppm. With 4 the channels up to 12 + 1024/8192 were held as well, which leaves a quarter of all channels untrimmed for no gain in accuracy.

| Corner | Preset band | retune_near_integer | GAIN at the end |
|---|---|---|---|
| tt | 12 (one count at UPDATE) | 1.964 µs, LOCK at 3.852 µs | 2030 |
| ss | 13 | 1.236 µs, LOCK at 3.008 µs | 2040 |
| ff | 8 | 0.656 µs, LOCK at 2.576 µs | 2036 |

Model bench case with the mended LMS on the same fits (RTL around the model). The logic bench keeps its trim, integer, calibration_failure and pairing cases, all passing, and gains the near_integer case, in which GAIN does not move for 6000 cycles after a change onto 12 + 64/8192. With the gate of the time that case moved GAIN from 2045 to 2115 in 5905 steps. The stock flow on the mended logic gave 0 routing violations, 0.159 ns of setup slack and 0.026 ns of hold slack (flow bench, run folder /work/runs/retune21/flow2, 1031 s of CPU).

Near an integer GAIN now keeps the value that the last trimmed channel, or the preset, left, and the spur there comes from that GAIN and the converter's INL. In the spur bench at ff (`python3 benches/spur/bench.py --corner ff`, run folder /work/runs/retune21/spur_ff, model with the worst of 20 seeds' offsets) GAIN stayed at 2048 at 11 + 8184/8192 and 12 + 8/8192, which read −43.69 and −43.90 dBc, the near-half channels trimmed (2034 to 2049) and read −43.63 and −43.19 dBc, so near_spur_dbc was −43.19 dBc against −21.6 dBc in the clean-clone CI run of b8bb117. The specified channel read −51.11 dBc after the trim (GAIN 2057). The bench took 2510 s of CPU there, 1109 s of it the all-code converter run after two collapsed tries, with the flow bench running beside it.
