"""Oscillator and pump noise runs for the jitter estimate"""

import re

import numpy as np

from kerfrac import measure, waves
from kerfrac.bench import ANALOG, ROOT, BenchError, progress
from model import phase_noise
from model.phase_noise import NOISE_FREQS

VCO_RING = ROOT / "benches" / "vco" / "ring.sp"

# Impulse sensitivity: kicks into ring1p, one every KICK_SPACING periods, swept over the cycle
KICKS = 20
KICK_CHARGE = 10e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 3
LEAD_PERIODS = 6
# Largest steps, tried in turn: the ring's enable node can stall a 2 ps step at ff
ISF_STEPS = (2e-12, 1e-12)

# Noise at the cycle's bias points: stage 1 with its inputs and outputs forced
BIAS_POINTS = 12


def probe_cell():
    """The oscillator with its first ring node brought out, so a kick can reach it."""
    text = (ANALOG / "vco.sp").read_text()
    text, count = re.subn(r"(?m)^\.subckt vco (.*)$", r".subckt vco_probe \1 ring1p", text)
    text, ends = re.subn(r"(?m)^\.ends vco\b", ".ends vco_probe", text)
    if count != 1 or ends != 1:
        raise BenchError("oscillator deck: cannot bring ring1p out")
    return text


def kick_source(starts, charge=KICK_CHARGE, width=KICK_WIDTH):
    peak = 2 * charge / width
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
    return f"Ikick 0 probe PWL({' '.join(points)})\n"


def probe_ring():
    """The oscillator testbench with the probed oscillator in place of the plain one."""
    ring = VCO_RING.read_text()
    instance = "Xvco vctrl en band3 band2 band1 band0 outp outn divck phck phckb vdd_vco 0 vco"
    if instance not in ring or "v(xvco.ring1p)" not in ring:
        raise BenchError("oscillator testbench: the oscillator instance was not found")
    ring = ring.replace(instance, instance[:-3] + "probe vco_probe")
    return ring.replace("v(xvco.ring1p)", "v(probe)")


def isf_deck(setup, band, vctrl, starts, stop, step):
    bits = " ".join(f"bit{k}={(band >> k) & 1}" for k in range(4))
    levels = " ".join(f"ring{stage}{side}={level}" for (stage, side), level in
                      zip([(s, p) for s in range(1, 5) for p in "pn"], (1, 0, 1, 0, 0, 1, 0, 1)))
    return f"""* impulse sensitivity of the ring, band {band}
{setup.preamble(parents=["vco", "phase3"])}
{probe_cell()}
.param {bits}
.param en_start=1 en_end=1 en_time=0.2n
.param {levels}
Vctrl vctrl 0 {vctrl:.5f}
{kick_source(starts)}
.include {VCO_RING_BODY}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1e-12 {stop:.6e} 0 {step:.3e} uic
wrdata isf.txt v(probe) v(xvco.ring1n) v(xvco.ring4p) v(xvco.ring4n)
.endc
.end
"""


VCO_RING_BODY = "ring_probe.sp"


def sensitivity(setup, band, vctrl, freq_guess):
    """Phase shift per unit charge at KICKS points of the cycle, and the ring's waveforms.

    One transient holds every kick. The period before the first kick serves every kick,
    because VCTRL is held.
    """
    period = 1 / freq_guess
    starts = phase_noise.kick_starts(period, KICKS, KICK_SPACING, LEAD_PERIODS)
    stop = starts[-1] + KICK_SPACING * period
    (setup.folder / VCO_RING_BODY).write_text(probe_ring())
    for step in ISF_STEPS:
        try:
            setup.run("isf", isf_deck(setup, band, vctrl, starts, stop, step), outputs=["isf.txt"])
            break
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or step == ISF_STEPS[-1]:
                raise
            progress(f"isf: the step collapsed at {step * 1e12:.0f} ps, run again at {ISF_STEPS[-1] * 1e12:.0f} ps")
    data = waves.read(setup.folder / "isf.txt", ["v(probe)", "v(xvco.ring1n)", "v(xvco.ring4p)", "v(xvco.ring4n)"])
    if data["time"][-1] < 0.999 * stop:
        raise BenchError(f"isf: the run ended at {data['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    edges = measure.crossings(data["time"], data["v(probe)"], setup.vdd / 2)
    phases, shifts, local, window = phase_noise.kick_sensitivity(edges, starts, period, KICK_CHARGE, KICK_WIDTH,
                                                                 KICK_SPACING)
    freq = 1 / local
    progress(f"isf: {freq / 1e9:.4f} GHz, sensitivity rms {np.sqrt(np.mean(shifts ** 2)):.4g} rad/C, "
             f"mean {np.mean(shifts):+.4g} rad/C over {KICKS} kicks")
    return {"phases": phases, "sensitivity": shifts, "freq": freq, "data": data, "window": window}


def bias_points(data, window, count=BIAS_POINTS):
    """Stage 1 inputs (ring4n, ring4p) and outputs (ring1p, ring1n) at evenly spaced phases."""
    names = {"inp": "v(xvco.ring4n)", "inn": "v(xvco.ring4p)", "outp": "v(probe)", "outn": "v(xvco.ring1n)"}
    values = phase_noise.bias_points(data["time"], {key: data[name] for key, name in names.items()}, window, count)
    return [{"phase": k / count, **{key: values[key][k] for key in names}} for k in range(count)]


def stage_noise_deck(setup, band, vctrl, points):
    caps = " ".join("0" if (band >> k) & 1 else "{vdd}" for k in (3, 2, 1, 0))
    alters = []
    for k, point in enumerate(points):
        alters += [f"alter Vinp dc={point['inp']:.5f}", f"alter Vinn dc={point['inn']:.5f}",
                   f"alter Voutp dc={point['outp']:.5f}", f"alter Voutn dc={point['outn']:.5f}",
                   f"noise v(sense) Vinp dec 2 {NOISE_FREQS[0]:.0e} {NOISE_FREQS[-1]:.0e}",
                   f"setplot noise{2 * k + 1}", f"wrdata stage_noise_{k}.txt onoise_spectrum"]
    cap_sources = "\n".join(f"Vcap{k} cap{k} 0 {level}" for k, level in zip((3, 2, 1, 0), caps.split()))
    return f"""* ring stage noise at the cycle's bias points
{setup.preamble()}
Xstage inp inn outp outn vctrl VDD cap3 cap2 cap1 cap0 VDD 0 vco_stage
Vdd VDD 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.5f}
{cap_sources}
Vinp inp 0 dc 0 ac 1
Vinn inn 0 0
Voutp outp 0 0
Voutn outn 0 0
Hsense sense 0 Voutp 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(alters)}
.endc
.end
"""


def stage_noise(setup, band, vctrl, points):
    """Noise current density into ring1p (A^2/Hz) against frequency at each bias point."""
    outputs = [f"stage_noise_{k}.txt" for k in range(len(points))]
    setup.run("stage_noise", stage_noise_deck(setup, band, vctrl, points), outputs=outputs)
    spectra = []
    for name in outputs:
        data = waves.read(setup.folder / name, ["onoise_spectrum"])
        freq, density = data["frequency"] if "frequency" in data else data["time"], data["onoise_spectrum"]
        spectra.append(np.interp(np.log(NOISE_FREQS), np.log(freq), density ** 2))
    return np.asarray(spectra)


def pump_noise_deck(setup, icp, vctrl):
    bits = "\n".join(f"Vicp{k} icp{k} 0 {'{vdd}' if (icp >> k) & 1 else '0'}" for k in range(4))
    return f"""* pump noise with both switches on, as in the reset pulse
{setup.preamble(parents=["cp"])}
Vdd VDD 0 {{vdd}}
Xbias isnk VDD 0 bias
Xcp VDD 0 VDD 0 VDD icp3 icp2 icp1 icp0 isnk vctrl VDD 0 cp
{bits}
Vctrl vctrl 0 dc {vctrl:.5f} ac 1
Hsense sense 0 Vctrl 1

* The operating point at full supply does not converge at ff without a path on every node.
* A 1 GOhm shunt adds 4e-15 A/rtHz, a thousandth of the pump's own noise.
.options rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) Vctrl dec 2 {NOISE_FREQS[0]:.0e} {NOISE_FREQS[-1]:.0e}
setplot noise1
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""


def pump_noise(setup, icp, vctrl):
    """Noise current density (A^2/Hz) into VCTRL with up and down both on, at NOISE_FREQS."""
    setup.run("pump_noise", pump_noise_deck(setup, icp, vctrl), outputs=["pump_noise.txt"])
    data = waves.read(setup.folder / "pump_noise.txt", ["onoise_spectrum"])
    freq = data["frequency"] if "frequency" in data else data["time"]
    return np.interp(np.log(NOISE_FREQS), np.log(freq), data["onoise_spectrum"] ** 2)
