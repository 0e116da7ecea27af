# Loop bench

import argparse
import re
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kerfrac import agreement, flow_reports, icp_table, loop_figures, measure, range_table, ring, waves, xspice  # noqa: E402
from kerfrac.bench import ANALOG, ROOT, BenchError, Setup, judged_at, progress, report, load_bench  # noqa: E402
from model import fit as model_fit  # noqa: E402

FREF = 250e6
TREF = 1 / FREF

LEAVES = [
    "bias", "pfd", "cp_amp", "lf", "vset", "bbpd", "lockdet",
    "vco_stage", "vco_tap", "d2s", "div23", "retime_ff",
    "schmitt", "mux2", "code_latch",
]
PARENTS = ["cp", "vco", "divider", "phase3", "pi_unit", "dtc_stage", "code_reg", "dtc"]

SETTLE_N, SETTLE_F = 12, 2592
CANCEL_N, CANCEL_F = 15, 2592
POWER_N, POWER_F = 16, 0

# Band search: frequency ratio between bands; control steps of the fit runs
BAND_RATIO = 1.13
STAIR_SETTLE = 0.4e-9
# Each control step is measured over FIT_EDGES oscillator edges at the lowest frequency
# expected in its run, with EDGE_MARGIN to spare. The band that the search picks may sit as
# low as SEARCH_SHARE of the target at the bottom of its search levels. The search counts
# band 8 first, which may run as low as COUNT_SHARE of the target with VCTRL at vdd/2.
FIT_EDGES = 4
EDGE_MARGIN = 1.1
SEARCH_SHARE = 0.75
COUNT_SHARE = 0.4
# Refining levels about the VCTRL found by the band search
REFINE_SPAN = 0.02

# Behavioural divider edge: tanh width and FB2 delay, in oscillator cycles.
# A sharper edge than 0.03 cycles stalls the 4 ps step at the first feedback edge.
EDGE_WIDTH = 0.03
FB2_DELAY = 1.5
S0 = 8
SETTLE_TIME = 0.5e-6
STEP_ERROR = 100e-12
REF_RISE = 20e-12
# Settling run: largest step between reference edges, and the pacing source's corners.
# A step longer than about 3 ps across a regenerating flop of the detector, the arbiter or
# the lock sampler leaves the kit's models unable to converge at any shorter step, so in
# a window about each switching edge a corner every PACE_SPACING holds the step near 1 ps.
# The windows are set about the rising reference edge, the feedback edge's fall FB2_DELAY
# oscillator cycles after its rise, and the reference edge's fall.
SETTLE_STEP = "10p"
PACE_SPACING = 4e-12
PACE_RISE = (-200e-12, 150e-12)
PACE_FEEDBACK_FALL = (-200e-12, 300e-12)
PACE_REFERENCE_FALL = (-50e-12, 250e-12)
# The feedback driver starts to switch PACE_LEAD before FB crosses mid-supply, and the reset
# pulse and the lock sampler's delayed clocks end within PACE_TAIL of the later edge
PACE_LEAD = 30e-12
PACE_TAIL = 80e-12

# Preset run: ring start, length of each control level, control levels about the fit
PRESET_START = 0.6e-9
PRESET_STAIR = 1.5e-9
PRESET_SPREAD = 0.005


def run_steps(setup, name, steps, run):
    """Call run(step) at the first largest step, and again at shorter ones if the step collapses.

    On this kit a long step across a switching edge can leave the models unable to
    converge again, so a collapsed step is retried.
    """
    cpu = 0.0
    for step in steps:
        try:
            result = run(step)
            return result, cpu + setup.cpu.get(name, 0.0)
        except BenchError as error:
            cpu += setup.cpu.get(name, 0.0)
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            progress(f"{name}: the step collapsed at a largest step of {step}, run again shorter")
    raise BenchError(f"{name}: no step given")


def read_run(path, vectors, stop):
    """Waveforms of a run that must have reached its stop time; ngspice can end early without an error."""
    data = waves.read(path, vectors)
    if data["time"][-1] < 0.999 * stop:
        raise BenchError(f"{path.name}: the run ended at {data['time'][-1]*1e9:.3f} ns of {stop*1e9:.3f} ns")
    return data


def cpu_seconds():
    """CPU time of the simulations this bench has run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ratio(n, f):
    return n + f / 8192


RTL = [ROOT / "rtl/dsm.sv", ROOT / "rtl/scaler.sv"]


def logic_lines(setup, top, parameters, inputs, outputs, prefix):
    """The logic that acts in a run, synthesised and mapped to XSPICE primitives."""
    netlist = xspice.synthesise(RTL + [ROOT / f"benches/loop/{top}.v"], top, parameters, setup.folder)
    return xspice.netlist(netlist, top, inputs, outputs, prefix)


def driver_cells():
    """Bench-only pad driver: two kit inverters, a real source impedance and real edges."""
    return """
.subckt pad_driver in out VDD VSS
Nmp1 mid in VDD VDD pmos_rvt l=20n nfin=4
Nmn1 mid in VSS VSS nmos_rvt l=20n nfin=4
Nmp2 out mid VDD VDD pmos_rvt l=20n nfin=4
Nmn2 out mid VSS VSS nmos_rvt l=20n nfin=4
Cw_mid mid VSS {cwire*cscale}
.ends
"""


def static_bits(prefix, value, width):
    """DC register bits, MSB first as the ports list them."""
    lines = []
    for bit in range(width - 1, -1, -1):
        level = "{vdd}" if (value >> bit) & 1 else "0"
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {level}")
    return "\n".join(lines)


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width - 1, -1, -1))


def dac_bits(names, model="dac20"):
    """Digital co-simulation outputs onto analog nets through 20 ps bridges."""
    digital = " ".join(f"d_{name}" for name in names)
    analog = " ".join(names)
    return f"adac_{names[0]} [{digital}] [{analog}] {model}"


BRIDGES = """
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac20 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
"""


# ---------------------------------------------------------------- fit

class Fit:
    """Block figures at this corner that the loop runs are preset from."""

    def __init__(self, setup):
        self.setup = setup
        self.vco = load_bench("vco")
        self.dtc = load_bench("dtc")
        self.pump = load_bench("pfdcp")
        self.middles = {}
        self.curves = {}
        self.fitted = {}

    def staircase(self, band, levels, lowest_hz, name=None):
        """Frequencies at several control voltages from one run, the control stepped between them.

        A step whose window holds fewer than FIT_EDGES edges is measured again in a run
        with windows twice as long, at most twice.
        """
        stair = STAIR_SETTLE + FIT_EDGES * EDGE_MARGIN / lowest_hz
        for _ in range(3):
            points = []
            for k, level in enumerate(levels):
                start = k * stair
                points += [f"{start + (0.02e-9 if k else 0):.4e} {level:.5f}", f"{start + stair:.4e} {level:.5f}"]
            stop = stair * len(levels)
            data = self.vco.simulate(self.setup, band, f"PWL({' '.join(points)})", stop=stop,
                                     name=name or f"stair_band{band}")
            edges = measure.crossings(data[:, 0], data[:, 1], self.setup.vdd / 2)
            windows = [edges[(edges > k * stair + STAIR_SETTLE) & (edges < (k + 1) * stair)] for k in range(len(levels))]
            if min(len(window) for window in windows) >= FIT_EDGES:
                return [measure.frequency(window) for window in windows]
            stair = STAIR_SETTLE + 2 * (stair - STAIR_SETTLE)
        raise BenchError(f"band {band}: too few oscillator edges to measure its frequency")

    def search(self, target_hz):
        """Band that the logic's band search picks for the target, and the VCTRL its search levels give."""
        low, high = 0.2, self.setup.vdd - 0.2
        levels = [low + (high - low) * k / 4 for k in (1, 2, 3)]

        # Count each band the search visits, from a run with VCTRL held at vdd/2 alone
        def count(band):
            if band not in self.middles:
                if self.middles:
                    known = min(self.middles, key=lambda b: abs(b - band))
                    lowest = self.middles[known] * BAND_RATIO ** (band - known) / EDGE_MARGIN
                else:
                    lowest = COUNT_SHARE * target_hz
                self.middles[band] = self.staircase(band, [levels[1]], lowest, name=f"count_band{band}")[0]
                progress(f"band {band}: {self.middles[band]/1e9:.3f} GHz at {levels[1]:.3f} V")
            return ring.window_count(self.middles[band], target_hz)

        band = ring.band_search(count)
        progress(f"band search picks band {band} for {target_hz/1e9:.4f} GHz, count {count(band):.1f}")

        # Run the picked band at the three search levels for its VCTRL
        if band not in self.curves:
            self.curves[band] = self.staircase(band, levels, SEARCH_SHARE * target_hz)
            progress(f"band {band}: {', '.join(f'{f/1e9:.3f}' for f in self.curves[band])} GHz "
                     f"at {', '.join(f'{v:.3f}' for v in levels)} V")
        coeffs = fit_quadratic(levels, self.curves[band])
        vctrl = solve_quadratic(coeffs, target_hz, levels[1])
        if not low <= vctrl <= high:
            raise BenchError(f"{target_hz/1e9:.4f} GHz needs VCTRL {vctrl:.3f} V in band {band}, outside the window")
        return band, vctrl, coeffs

    def fit_bands(self, targets):
        """Band and f(VCTRL) about each target. Targets in one band are refined in one run."""
        found = {target: self.search(target) for target in targets if target not in self.fitted}
        for picked in sorted({pick[0] for pick in found.values()}):
            members = [target for target, pick in found.items() if pick[0] == picked]
            points = []
            for target in members:
                vctrl = found[target][1]
                points += [vctrl - REFINE_SPAN, vctrl, vctrl + REFINE_SPAN]
            coeffs = found[members[0]][2]
            lowest = min(coeffs[0] + coeffs[1] * v + coeffs[2] * v * v for v in points) / EDGE_MARGIN
            freqs = self.staircase(picked, points, lowest)
            for k, target in enumerate(members):
                levels, measured = points[3 * k:3 * k + 3], freqs[3 * k:3 * k + 3]
                coeffs = fit_quadratic(levels, measured)
                vctrl = solve_quadratic(coeffs, target, levels[1])
                gain = coeffs[1] + 2 * coeffs[2] * vctrl
                progress(f"band {picked}: VCTRL {vctrl:.4f} V for {target/1e9:.4f} GHz, Kvco {gain/1e9:.3f} GHz/V")
                self.fitted[target] = {"band": picked, "vctrl": vctrl, "kvco": gain, "coeffs": coeffs,
                                       "points": levels, "freqs": measured}

    def band_curve(self, target_hz):
        """The band picked for the target and f(VCTRL) refined about it."""
        if target_hz not in self.fitted:
            self.fit_bands([target_hz])
        return self.fitted[target_hz]

    def converter(self, freq_hz, range_bits):
        delays = self.dtc.transfer(self.setup, freq_hz, [0, 64, 127], range_bits)
        period = 1 / freq_hz
        span = delays[2] - delays[0]
        gain = span / (127 / 128 * period)
        middle = (delays[1] - delays[0]) / (64 / 128 * period)
        progress(f"converter at {freq_hz/1e9:.3f} GHz: latency {delays[0]*1e12:.1f} ps, gain {gain:.4f}, mid-code gain {middle:.4f}")
        return {"latency": delays[0], "gain": gain, "delays": delays}

    def pump_current(self, icp):
        up, down = self.pump.pump_current(self.setup, icp)
        progress(f"pump at ICP {icp}: up {up*1e6:.2f} uA, down {down*1e6:.2f} uA, "
                 f"{(up + down) / 2 / (icp + 1) * 1e6:.3f} uA a unit")
        self.pump_measured = {"icp": icp, "up": up, "down": down}
        return (up + down) / 2


def fit_quadratic(x, y):
    """Coefficients c0 + c1 (v - x1) + c2 (v - x1)^2 through three points, returned about v = 0."""
    import numpy
    matrix = numpy.vander(numpy.array(x), 3, increasing=True)
    return list(numpy.linalg.solve(matrix, numpy.array(y)))


def solve_quadratic(coeffs, target, guess):
    c0, c1, c2 = coeffs
    v = guess
    for _ in range(20):
        value = c0 + c1 * v + c2 * v * v - target
        slope = c1 + 2 * c2 * v
        v -= value / slope
    return v




def settle_case(setup, fit):
    """Band, converter, pump and preset of the settling run, from this corner's block runs."""
    settle_hz = ratio(SETTLE_N, SETTLE_F) * FREF
    band = fit.band_curve(settle_hz)
    range_bits = range_table.range_bits(band["band"], SETTLE_N)
    dtc = fit.converter(settle_hz, range_bits)
    icp = icp_table.icp(band["band"], SETTLE_N)
    gain = round(2048 / dtc["gain"])
    progress(f"preset: ICP {icp} from the logic's table, GAIN {gain}, band {band['band']}, VCTRL {band['vctrl']:.4f} V")

    # Measure the pump at the code in use for the model
    fit.pump_current(icp)
    return {"band": band, "range": range_bits, "dtc": dtc, "icp": icp, "gain": gain,
            "pump": dict(fit.pump_measured)}


# ---------------------------------------------------------------- settling run

def loop_core(icp, hold_level="0", cp_enable="{vdd}"):
    """Detector, pump, filter, vset, bias, arbiter and lock sampler, all on transistors."""
    return f"""
xbias isnk VDD 0 bias
xpfd REF FB up up_b dn dn_b VDD 0 pfd
xcp up up_b dn dn_b cp_en {bus('icp', 4)} isnk VCTRL VDD 0 cp
xlf VCTRL 0 lf
xvset hold hold_high hold_low VCTRL VDD 0 vset
xbbpd REF FB early VDD 0 bbpd
xlockdet REF FB up dn phase_ok VDD 0 lockdet
Cw_early early 0 {{1f*cscale}}
Cw_phase_ok phase_ok 0 {{1f*cscale}}
{static_bits('icp', icp, 4)}
Vhold hold 0 {hold_level}
Vhold_high hold_high 0 0
Vhold_low hold_low 0 0
{"" if cp_enable is None else f"Vcp_en cp_en 0 {cp_enable}"}
"""


def reference_source(first_edge):
    """250 MHz reference with real edges through a pad driver, crossing mid-supply at first_edge."""
    start = first_edge - REF_RISE / 2
    return f"""
Vref_src ref_src 0 PULSE(0 {{vdd}} {start:.6e} {REF_RISE:.6e} {REF_RISE:.6e} {TREF/2 - REF_RISE:.6e} {TREF:.6e})
xref_driver ref_src REF VDD 0 pad_driver
Cw_ref REF 0 {{cwire*cscale}}
"""


def pace_windows(frequency):
    """Stretches of each reference cycle, from its rising reference edge, in which the step is held short."""
    feedback_fall = FB2_DELAY / frequency
    return [PACE_RISE, (feedback_fall + PACE_FEEDBACK_FALL[0], feedback_fall + PACE_FEEDBACK_FALL[1]),
            (TREF / 2 + PACE_REFERENCE_FALL[0], TREF / 2 + PACE_REFERENCE_FALL[1])]


def pace_source(first_edge, windows):
    """A source on a bare resistor with a corner every PACE_SPACING inside each window."""
    start = windows[0][0]
    times = []
    for low, high in windows:
        corners = round((high - low) / PACE_SPACING)
        times += [low - start + k * PACE_SPACING for k in range(corners + 1)]
    if times[-1] >= TREF:
        raise BenchError("settling run: the short-step windows overrun the reference period")
    points = " ".join(f"{time:.5e} {k % 2}" for k, time in enumerate(times))
    return f"""
Vpace pace 0 PWL({points} {TREF:.6e} {len(times) % 2}) td={first_edge + start:.6e} r=0
Rpace pace 0 1k
"""


# Latch outputs held low while the loop core's operating point is found. A source that
# holds an output against its own driver carries tens of microamperes, and leakage at
# 125 C about 0.14 uA.
REST_HELD = {"up": 0, "dn": 0, "early": 0}
REST_CURRENT = 2e-6


def rest_state(setup, icp, vctrl, name):
    """Node voltages of the loop core at rest, pump enabled, from an operating point.

    The detector's flops and the arbiter's latch are each bistable with REF and FB low,
    and an operating point can settle at their metastable point, from which the first
    edges collapse the step. Here the latch outputs are held low by sources, and the
    sources must carry no more than leakage. The pump is enabled, so its replica loop
    starts settled, as it is after the microseconds of acquisition.
    """
    held = "\n".join(f"Vrest_{node} {node} 0 {level}" for node, level in REST_HELD.items())
    deck = f"""* loop core at rest
{setup.preamble(parents=['cp'])}
Vdd VDD 0 {{vdd}}
{loop_core(icp)}
Vref REF 0 0
Vfb FB 0 0
Vctrl VCTRL 0 {vctrl:.6f}
{held}
.control
set num_threads=1
op
print all
.endc
.end
"""
    log = setup.run(name, deck)
    values = {}
    pattern = r"^\s*((?:x(?:bias|pfd|cp|vset|bbpd|lockdet)\.[a-z0-9_.]+)|up|up_b|dn|dn_b|early|phase_ok|isnk)\s*=\s*([-+0-9.e]+)\s*$"
    for match in re.finditer(pattern, log, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    currents = {}
    for node in REST_HELD:
        found = re.search(rf"^\s*vrest_{node}#branch\s*=\s*([-+0-9.e]+)\s*$", log, re.MULTILINE)
        if not found:
            raise BenchError(f"{name}: no current through the source holding {node}")
        currents[node] = float(found.group(1))
    if len(values) < 40:
        raise BenchError(f"{name}: the operating point gave {len(values)} node voltages")
    loaded = {node: current for node, current in currents.items() if abs(current) > REST_CURRENT}
    if loaded:
        raise BenchError(f"{name}: the held latches are not at rest, "
                         + ", ".join(f"{node} takes {current*1e9:.2f} nA" for node, current in loaded.items()))
    progress(f"{name}: {len(values)} loop-core nodes at rest, held latches carry at most "
             f"{max(abs(c) for c in currents.values())*1e9:.3f} nA")
    return values


def detector_rest(setup, icp, vctrl):
    """The loop core's rest state as .ic lines, for the settling run."""
    values = rest_state(setup, icp, vctrl, "settle_rest")
    return "\n".join(f"+ v({node})={value:.6g}" for node, value in values.items())


def settling_deck(setup, fit, dtc, icp, logic, stop, step_error, step, rest):
    """Behavioural fractional divider (fitted oscillator, divider, phase3 and converter) around the transistor loop."""
    c0, c1, c2 = fit["coeffs"]
    frequency = c0 + c1 * fit["vctrl"] + c2 * fit["vctrl"] ** 2
    first_fb = S0 / frequency
    names = ["arm"] + [f"s{bit}" for bit in range(12, -1, -1)] + [f"code{bit}" for bit in range(6, -1, -1)]
    count = " + ".join(f"{2**bit}*v(s{bit})" for bit in range(13))
    code = " + ".join(f"{2**bit}*v(code{bit})" for bit in range(7))
    return f"""* kerfrac settling run
{setup.preamble(parents=['cp'])}
{driver_cells()}
{BRIDGES}
Vdd VDD 0 {{vdd}}
{reference_source(first_fb + step_error)}
{pace_source(first_fb + step_error, pace_windows(frequency))}
{loop_core(icp)}

* Oscillator phase in cycles, from the fitted band curve
Cphase vphase 0 1p
Bphase 0 vphase I = 1p*({c0:.9e} + {c1:.9e}*v(VCTRL) + {c2:.9e}*v(VCTRL)*v(VCTRL))

* Divider target plus converter delay, in cycles
Bthreshold vthreshold 0 V = (({count}) + {dtc['gain']:.6f}*({code})/128)/{{vdd}}
Bfb fb_raw 0 V = v(arm)*0.5*(1+tanh((v(vphase)-v(vthreshold))/{EDGE_WIDTH}))
Bfb2 fb2_raw 0 V = {{vdd}}*0.5*(1+tanh((v(vphase)-v(vthreshold)-{FB2_DELAY})/{EDGE_WIDTH}))
xfb_driver fb_raw FB VDD 0 pad_driver
Cw_fb FB 0 {{cwire*cscale}}

* Accumulator, scaler and target counter, synthesised
Vrst rst_n 0 PWL(0 0 100p 0 120p {{vdd}})
aadc [rst_n FB fb2_raw] [d_rst_n d_fb d_fb2] adc_half
{dac_bits(names)}
{logic}
.ic v(VCTRL)={fit['vctrl']:.6f} v(xlf.vc1)={fit['vctrl']:.6f} v(vphase)=0
{rest}
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {step}
wrdata settle.txt v(REF) v(FB) v(VCTRL) v(xlf.vc1) v(up) v(dn)
.endc
.end
"""


def settling_run(setup, fit, dtc, icp, gain_word):
    stop = SETTLE_TIME
    names = {"ARM": ["d_arm"], "S": [f"d_s{bit}" for bit in range(12, -1, -1)],
             "CODE": [f"d_code{bit}" for bit in range(6, -1, -1)]}
    logic = logic_lines(setup, "behave_logic", {"N": SETTLE_N, "F": SETTLE_F, "GAIN": gain_word, "S0": S0},
                        {"RST_N": ["d_rst_n"], "FB": ["d_fb"], "FB2": ["d_fb2"]}, names, "lb_")
    progress(f"settling run: {SETTLE_TIME*1e9:.0f} ns from a 100 ps phase error, behavioural fractional divider")
    rest = detector_rest(setup, icp, fit["vctrl"])
    setup.run("settle", settling_deck(setup, fit, dtc, icp, logic, stop, STEP_ERROR, SETTLE_STEP, rest),
              outputs=["settle.txt"])
    cpu = setup.cpu["settle_rest"] + setup.cpu["settle"]
    data = read_run(setup.folder / "settle.txt", ["v(ref)", "v(fb)", "v(vctrl)"], stop)
    ref_edges = measure.crossings(data["time"], data["v(ref)"], setup.vdd / 2)
    fb_edges = measure.crossings(data["time"], data["v(fb)"], setup.vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < int(0.9 * SETTLE_TIME / TREF):
        raise BenchError(f"settling run: only {len(errors)} reference cycles paired")
    wrong = loop_figures.missing_or_extra(ref_edges, fb_edges)
    if wrong:
        raise BenchError(f"settling run: {wrong} reference cycles without exactly one FB edge")
    check_step(errors)
    check_paced(errors)
    lock_error = measure.rms_about_mean(errors[-32:])
    progress(f"settling run: {len(errors)} cycles, first error {errors[0]*1e12:.1f} ps, "
             f"mean of last 32 {sum(errors[-32:])/32*1e12:.2f} ps, cpu {cpu:.0f} s")
    return {"lock_error": lock_error, "errors": errors, "ref_edges": ref_edges, "cpu": cpu}


def check_step(errors):
    """The settling run must start near its applied step and end near lock."""
    first, last = errors[0], measure.worst(abs(e) for e in errors[-32:])
    if not -1.5 * STEP_ERROR < first < -0.5 * STEP_ERROR:
        raise BenchError(f"settling run: first phase error {first*1e12:.1f} ps, the step was {STEP_ERROR*1e12:.0f} ps")
    if not last < 0.2 * STEP_ERROR:
        raise BenchError(f"settling run: phase error still {last*1e12:.1f} ps in the last 32 cycles")


def check_paced(errors):
    """Every feedback edge, and the reset and lock sampler that follow it, must fall where the step is held short."""
    earliest, latest = measure.worst(errors, key="min"), measure.worst(errors)
    low, high = PACE_RISE[0] + PACE_LEAD, PACE_RISE[1] - PACE_TAIL
    if earliest < low or latest > high:
        raise BenchError(f"settling run: feedback edges from {earliest*1e12:+.1f} to {latest*1e12:+.1f} ps about the "
                         f"reference, outside the short-step window of {low*1e12:+.0f} to {high*1e12:+.0f} ps")


# ---------------------------------------------------------------- model against the settling run

# The model's reference is delayed from its first edge on, as the settling run's starts late.
# Its first feedback edge comes after N oscillator cycles and the converter's latency, so it
# runs this much longer than the settling run to cover as many reference cycles.
MODEL_STEP_AT = 1e-12
MODEL_EXTRA = 20e-9
# Reference cycles that both records must hold
AGREEMENT_CYCLES = int(0.95 * SETTLE_TIME / TREF)


def model_parameters(setup, case):
    """The loop model's fit from this bench's own block runs, at the settling run's operating point.

    The settling run's converter is the straight line through codes 0 and 127, so the
    model takes the same line and no bow, which would otherwise show as a difference of
    the converters rather than of the loops.
    """
    band, dtc, measured = case["band"], case["dtc"], case["pump"]
    settle_hz = ratio(SETTLE_N, SETTLE_F) * FREF
    mean = (measured["up"] + measured["down"]) / 2
    converter = model_fit.converter_fit(dtc["delays"], 1 / settle_hz)
    params = {"vdd": setup.vdd, "t_reset": model_fit.T_RESET, "bbpd_offset": 0.0, "dtc_range": case["range"],
              "icp_unit": mean / (measured["icp"] + 1), "mismatch": (measured["up"] - measured["down"]) / mean,
              "dtc_latency": converter["dtc_latency"], "dtc_gain": dtc["gain"], "dtc_bow": 0.0}
    params.update(model_fit.filter_values((ANALOG / "lf.sp").read_text(), setup.rscale, setup.cscale))
    low, high = model_fit.window(setup.vdd)
    curves = {band["band"]: {"coeffs": [float(c) for c in band["coeffs"]], "window": [low, high],
                             "points": [float(v) for v in band["points"]], "freqs": [float(f) for f in band["freqs"]]}}
    progress(f"model fit: ICP {case['icp']} of {params['icp_unit'] * 1e6:.3f} uA a unit, mismatch "
             f"{params['mismatch'] * 100:+.2f}%, converter latency {params['dtc_latency'] * 1e12:.1f} ps, "
             f"span {params['dtc_gain']:.4f} (bow {converter['dtc_bow'] * 1e12:.2f} ps left out)")
    return {"params": params, "curves": curves, "bands": model_fit.all_bands(curves), "icp": case["icp"],
            "inl": None, "band": band["band"], "vctrl": band["vctrl"], "kvco": band["kvco"]}


def model_run(setup, case):
    """Model run of the settling run's case: detector phase error of each reference cycle."""
    model_bench = load_bench("model")
    folder = setup.folder / "model"
    folder.mkdir(exist_ok=True)
    result = model_parameters(setup, case)
    model_fit.write(folder, result)
    pairs = folder / "agreement.pairs"
    pairs.unlink(missing_ok=True)
    arguments = model_bench.plusargs_for(result, case["gain"], result["band"], case["range"], result["vctrl"])
    arguments["pll_pairs"] = pairs.name
    model_bench.run_model(folder, "agreement", SETTLE_N, SETTLE_F, arguments, SETTLE_TIME + MODEL_EXTRA,
                          defines=[f"TB_REF_STEP={STEP_ERROR:.6e}", f"TB_REF_STEP_AT={MODEL_STEP_AT:.6e}"])
    try:
        edges, errors = agreement.read_pairs(pairs)
    except ValueError as error:
        raise BenchError(f"model run: {error}") from None
    return edges, errors


def model_agreement(setup, case, settle):
    """Largest difference between the model's and the settling run's phase errors, in percent of the step."""
    edges, errors = model_run(setup, case)
    count = len(settle["errors"])
    try:
        figure = agreement.model_error_pct(edges, errors, settle["ref_edges"], settle["errors"], TREF, STEP_ERROR,
                                           AGREEMENT_CYCLES)
    except ValueError as error:
        raise BenchError(f"model against the settling run: {error}") from None
    difference = errors[:count] - settle["errors"]
    worst = int(abs(difference).argmax())
    progress(f"model against the settling run over {count} reference cycles: first errors "
             f"{errors[0] * 1e12:.1f} and {settle['errors'][0] * 1e12:.1f} ps, largest difference "
             f"{difference[worst] * 1e12:+.2f} ps in cycle {worst}, last 32 cycles "
             f"{sum(errors[count - 32:count]) / 32 * 1e12:.2f} and {sum(settle['errors'][-32:]) / 32 * 1e12:.2f} ps")
    return figure


# ---------------------------------------------------------------- transistor run

def oscillator_lines(fit, range_bits, running):
    """Oscillator, output buffer and spine, divider, phase3 and converter, as the loop places them."""
    enable = "{vdd}" if running else "PWL(0 0 50p 0 70p {vdd})"
    return f"""
* Oscillator, output buffer and spine
xvco VCTRL vco_en {bus('band', 4)} outp outn DIVCK phck phck_b VDD 0 vco
{static_bits('band', fit['band'], 4)}
Vvco_en vco_en 0 {enable}
xd2s outp outn CLKOUT VDD 0 d2s
Cspine CLKOUT 0 {{25f*cscale}}

* Fractional divider
xdivider DIVCK {bus('mod', 5)} DIVOUT VDD 0 divider
xphase3 DIVOUT phck phck_b p0 p05 p1 FBCLK VDD 0 phase3
xdtc p0 p05 p1 {bus('code', 7)} {bus('range', 2)} FB VDD 0 dtc
{static_bits('range', range_bits, 2)}
"""


def ic_lines(values):
    """Node voltages as .ic continuation lines."""
    return "\n".join(f"+ v({node})={value}" for node, value in values.items())


def transistor_deck(setup, fit, vctrl, icp, range_bits, logic, stop, start, step, name, saved,
                    control=None, step_edge=None):
    """The whole loop on transistors, with the synthesised accumulator and scaler.

    The reference comes from a digital generator that starts one period after a
    settled feedback edge, so the run starts in lock without a second pass to find
    that edge. It reaches the detector through the pad driver like any reference.
    With a control waveform given, a source sets VCTRL in place of the filter, the
    reference stays low, the pump stays off, the ring starts from its stopped state
    and every node voltage is written out. Otherwise the run starts from the node
    voltages in start, with the ring running.
    """
    core = loop_core(icp, cp_enable=None).replace("isnk VCTRL VDD 0 cp", "isnk cp_out VDD 0 cp")
    if control:
        core = core.replace("xlf VCTRL 0 lf", f"Vctrl VCTRL 0 {control}")
        reference = "Vref_src ref_src 0 0\nVcp_en cp_en 0 0"
        state = f"{VCO_STOPPED}\n{ic_lines(start)}"
        write = f"write {name}.raw"
    else:
        reference = reference_generator(step_edge)
        state = f".ic v(VDD)={{vdd}}\n{ic_lines(start)}"
        write = ""
    return f"""* kerfrac loop on transistors
{setup.preamble(parents=PARENTS)}
{driver_cells()}
{BRIDGES}
Vdd VDD 0 {{vdd}}
{core}
* Pump output current into the filter
Vcp_out cp_out VCTRL 0

{reference}
xref_driver ref_src REF VDD 0 pad_driver
Cw_ref REF 0 {{cwire*cscale}}
{oscillator_lines(fit, range_bits, running=not control)}
* Accumulator and scaler, synthesised
Vrst rst_n 0 PWL(0 0 100p 0 120p {{vdd}})
aadc [rst_n FBCLK] [d_rst_n d_fbclk] adc_half
{code_delay_lines()}
{dac_bits(LOGIC_NETS)}
{logic}
{state}
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {step} uic
wrdata {name}.txt {" ".join(saved)}
{write}
.endc
.end
"""


LOGIC_NETS = [f"mod{bit}" for bit in range(4, -1, -1)] + [f"code{bit}" for bit in range(6, -1, -1)]
# Time from FBCLK by which the constraints make MOD and RESIDUE settle, and the part of it
# that the run's own path takes (the bridge, the logic's flop and gates, half the dac edge)
CODE_BUDGET = flow_reports.code_budget_ps((ROOT / "flow/constraint.sdc").read_text()) * 1e-12
LOGIC_PATH = 35e-12
# Every code and modulus change must land within this of the budget, and never after it
CODE_WINDOW = 40e-12


def code_delay_lines():
    """Delays that bring the logic's MOD and code to the converter and divider at the constraints' budget.

    The synthesised logic in the run answers FBCLK within about LOGIC_PATH, while the
    routed logic may take up to the budget, so the run holds each bit back to that
    latest time.
    """
    delay = CODE_BUDGET - LOGIC_PATH
    lines = [f"acode_{name} d_{name}_logic d_{name} code_late" for name in LOGIC_NETS]
    lines.append(f".model code_late d_buffer(rise_delay={delay:.6e} fall_delay={delay:.6e})")
    return "* MOD and code at the constraints' budget after FBCLK\n" + "\n".join(lines)
SAVED = (["v(REF)", "v(FB)", "v(DIVOUT)", "v(DIVCK)", "v(FBCLK)", "v(VCTRL)", "v(xlf.vc1)", "v(up)", "v(dn)",
          "i(Vdd)", "i(Vcp_out)"] + [f"v({name})" for name in LOGIC_NETS])


def preset_run(setup, fit, icp, range_bits, logic, state, target_hz, label, step, tail=0.0):
    """VCTRL at which the loop's own oscillator runs at the target, under the transistor run's numerics.

    The whole deck runs with a source in place of the filter, stepped between two
    control levels while the reference is still off. The fit's staircase runs the bare
    ring with the trapezoidal rule at 1 ps, while the whole loop needs Gear at a longer
    step, which runs the ring about 0.4% fast at 3.8 GHz, so a preset from the
    staircase alone leaves the run far from lock.

    The run also gives the transistor run its start: every node voltage at one time
    point with the ring, divider and converter in their cycle, STATE_LEAD before the
    last feedback edge that leaves that point in a level's steady part, else at the end.
    The last level is held tail longer.
    """
    levels = [fit["vctrl"] - PRESET_SPREAD, fit["vctrl"] + PRESET_SPREAD]
    lengths = [PRESET_STAIR] * (len(levels) - 1) + [PRESET_STAIR + tail]
    points = []
    for k, level in enumerate(levels):
        start = PRESET_START + k * PRESET_STAIR
        points += [f"{start + (0.02e-9 if k else -PRESET_START):.4e} {level:.6f}", f"{start + lengths[k]:.4e} {level:.6f}"]
    stop = PRESET_START + PRESET_STAIR * (len(levels) - 1) + lengths[-1]
    name = f"{label}_preset"
    start_state = {"vdd": "{vdd}", "ref": 0, "xref_driver.mid": "{vdd}", "cp_out": f"{levels[0]:.6f}", **state}
    deck = transistor_deck(setup, fit, levels[0], icp, range_bits, logic, stop, start_state, step, name,
                           ["v(DIVCK)", "v(FB)"], control=f"PWL({' '.join(points)})")
    setup.run(name, deck, outputs=[f"{name}.txt", f"{name}.raw"])
    data = read_run(setup.folder / f"{name}.txt", ["v(divck)", "v(fb)"], stop)
    edges = measure.crossings(data["time"], data["v(divck)"], setup.vdd / 2)
    freqs = []
    steady = []
    for k in range(len(levels)):
        start = PRESET_START + k * PRESET_STAIR
        steady.append((start + STAIR_SETTLE, start + lengths[k]))
        window = edges[(edges > start + STAIR_SETTLE) & (edges < start + lengths[k])]
        if len(window) < 4:
            raise BenchError(f"{name}: {len(window)} oscillator edges at {levels[k]:.4f} V, at least 4 needed")
        freqs.append(measure.frequency(window))
    slope = (freqs[1] - freqs[0]) / (levels[1] - levels[0])
    if not slope > 0:
        raise BenchError(f"{name}: the oscillator does not speed up with VCTRL ({slope/1e9:.3f} GHz/V)")
    vctrl = levels[0] + (target_hz - freqs[0]) / slope
    progress(f"{name}: {freqs[0]/1e9:.5f} and {freqs[1]/1e9:.5f} GHz at {levels[0]:.4f} and {levels[1]:.4f} V "
             f"in the whole deck at a {step} step, VCTRL {vctrl:.5f} V for {target_hz/1e9:.5f} GHz")

    # Take the start state just ahead of the latest feedback edge in a steady level
    fb_edges = measure.crossings(data["time"], data["v(fb)"], setup.vdd / 2)
    late = [edge for edge in fb_edges if any(low <= edge - STATE_LEAD <= high for low, high in steady)]
    # Drop the raw file once read, because it holds every node at every point (about 45 MB)
    try:
        names, types, table = waves.read_raw(setup.folder / f"{name}.raw")
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    (setup.folder / f"{name}.raw").unlink()
    if table[-1, 0] < 0.999 * stop:
        raise BenchError(f"{name}: the node voltages end at {table[-1, 0]*1e9:.3f} ns of {stop*1e9:.3f} ns")
    at = late[-1] - STATE_LEAD if late else stop
    row = int(last_point_at(table[:, 0], at))
    first_edge = late[-1] - table[row, 0] if late else None
    running = {}
    for column, (vector, kind) in enumerate(zip(names, types)):
        node = vector[2:-1] if vector.startswith("v(") and vector.endswith(")") else vector
        if kind != "voltage" or "#" in node or node in NOT_CARRIED:
            continue
        running[node] = f"{table[row, column]:.6g}"
    progress(f"{name}: start state of {len(running)} nodes at {table[row, 0]*1e9:.3f} ns, "
             + (f"feedback edge {first_edge*1e12:.0f} ps after it" if late else "no feedback edge to align it to"))
    return vctrl, running, first_edge


def last_point_at(times, at):
    """Index of the last time point at or before at."""
    import numpy
    index = numpy.searchsorted(times, at, side="right") - 1
    if index < 0:
        raise BenchError(f"no time point at or before {at:.6g} s")
    return index


# The ring's stopped state, as the oscillator leaves it with EN low
VCO_STOPPED = """.ic v(xvco.di_run)=0 v(xvco.di_stop)={vdd} v(vco_en)=0
+ v(xvco.ring1p)={vdd} v(xvco.ring1n)={vdd} v(xvco.ring2p)={vdd} v(xvco.ring2n)=0
+ v(xvco.ring3p)={vdd} v(xvco.ring3n)={vdd} v(xvco.ring4p)=0 v(xvco.ring4n)={vdd}"""

# Nodes whose start comes from their own source or from the run's preset, not from the preset run's state
NOT_CARRIED = {"vdd", "vctrl", "rst_n", "vco_en", "ref_src", "cp_en"}
# Start state: time ahead of the feedback edge it is taken before
STATE_LEAD = 1.0e-9


OFFSET = -20e-12
CYCLES = 10
# The offset changes sign at this reference edge, so the errors take both signs
STEP_EDGE = 5
# Largest time steps, tried in turn. At ff the transistor run collapsed at 2.5 ps in two of
# three runs whose presets differed by 20 uV, each after about 20 minutes, so it starts at 1.8 ps.
MAX_STEPS = ("1.8p", "1.2p")
POWER_CYCLES = 3
# Largest phase error and frequency offset of a run in lock
LOCKED_ERROR = 100e-12
LOCKED_FREQUENCY = 0.005
SETTLED_EDGE = 2
# Feedback edges are counted from this time after reset on
ARM_TIME = 0.3e-9
# Room for the first feedback edge to move against the preset run, and for the last pump pulse
EDGE_ROOM = 0.5e-9
CHARGE_AFTER = 1e-9
# Counter flop, half the dac edge and the pad driver, from feedback edge to reference edge
# (the first errors of the clean-clone run of c584f82 were 12 to 14 ps beyond a 22 ps path)
REFERENCE_PATH = 35e-12
GATE_DELAY = 1e-12
# Width of the REF pulse that answers each counted feedback edge, and the most it may lag that edge
FOLLOW_WIDTH = 0.5e-9
FOLLOW_MOST = 100e-12
# MOD is read this long before the end of the division cycle it acts on
MOD_READ = 0.3e-9


def reference_generator(step_edge=None):
    """Bench reference: a digital ring of exact period, started a set delay after feedback edge SETTLED_EDGE.

    Until then each counted feedback edge is answered by a REF pulse of its own, so
    the detector never holds DN for a whole period and the pump, enabled and settled
    from the start, sees only pulses like those of lock. With
    step_edge given, a second ring 2 x OFFSET ahead takes over from that reference
    edge on, so the offset changes sign within the run.
    """
    delay = TREF - OFFSET - REFERENCE_PATH - 2 * GATE_DELAY
    half = TREF / 2 - GATE_DELAY
    # The counter is held in reset until the logic has left its own reset, so FB's level at
    # the start is not taken as an edge. The first edge counted ends the division under way
    # in the preset run's state, whose modulus and code the run's logic did not set.
    chain = [f"aref_count{k} d_count{k-1} d_fb NULL d_ref_reset d_count{k} NULL ref_dff" for k in range(1, SETTLED_EDGE + 1)]

    # A pulse of FOLLOW_WIDTH from each counted edge answers it, so FB's level at the start is never taken
    follow = []
    for k in range(1, SETTLED_EDGE + 1):
        follow += [f"aref_follow{k}_late d_count{k} d_follow{k}_late ref_follow_width",
                   f"aref_follow{k}_stop d_follow{k}_late d_follow{k}_on ref_not",
                   f"aref_follow{k} [d_count{k} d_follow{k}_on] d_follow{k} ref_and"]
    follow.append(f"aref_follow [{' '.join(f'd_follow{k}' for k in range(1, SETTLED_EDGE + 1))}] d_follow ref_or")

    # Switch rings a quarter period before the step edge, while both are low
    if step_edge is None:
        select = "aref_select d_select ref_pulldown"
        switch = TREF
    else:
        select = "aref_select d_start d_select ref_switch"
        switch = (step_edge - 0.25) * TREF
    return f"""* Reference aligned to a settled feedback edge
Vcp_en cp_en 0 {{vdd}}
aref_adc [FB rst_n] [d_fb d_ref_rst_n] adc_half
aref_arm d_ref_rst_n d_ref_armed ref_arm
aref_reset d_ref_armed d_ref_reset ref_not
aref_one d_count0 ref_pullup
{chr(10).join(chain)}
{chr(10).join(follow)}
aref_delay d_count{SETTLED_EDGE} d_start ref_delay
aref_ring [d_start d_ring_b] d_ring ref_and
aref_ring_inv d_ring d_ring_b ref_half
aref_delay_after d_count{SETTLED_EDGE} d_start_after ref_delay_after
aref_ring_after [d_start_after d_ring_after_b] d_ring_after ref_and
aref_ring_after_inv d_ring_after d_ring_after_b ref_half
{select}
aref_select_b d_select d_select_b ref_not
aref_before [d_ring d_select_b] d_ref_before ref_and
aref_after [d_ring_after d_select] d_ref_after ref_and
aref_out [d_ref_before d_ref_after d_follow] d_ref ref_or
adac_ref [d_ref] [ref_src] dac20
.model ref_pullup d_pullup
.model ref_pulldown d_pulldown
.model ref_dff d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model ref_delay d_buffer(rise_delay={delay:.6e} fall_delay={delay:.6e})
.model ref_delay_after d_buffer(rise_delay={delay + 2 * OFFSET:.6e} fall_delay={delay + 2 * OFFSET:.6e})
.model ref_follow_width d_buffer(rise_delay={FOLLOW_WIDTH:.6e} fall_delay={GATE_DELAY:.6e})
.model ref_switch d_buffer(rise_delay={switch:.6e} fall_delay={GATE_DELAY:.6e})
.model ref_and d_and(rise_delay={GATE_DELAY:.6e} fall_delay={GATE_DELAY:.6e})
.model ref_or d_or(rise_delay={GATE_DELAY:.6e} fall_delay={GATE_DELAY:.6e})
.model ref_not d_inverter(rise_delay={GATE_DELAY:.6e} fall_delay={GATE_DELAY:.6e})
.model ref_arm d_buffer(rise_delay={ARM_TIME:.6e} fall_delay={GATE_DELAY:.6e})
.model ref_half d_inverter(rise_delay={half:.6e} fall_delay={half:.6e})
"""


def transistor_run(setup, fit, icp, range_bits, gain_word, n, f, label, cycles=CYCLES, step_edge=STEP_EDGE):
    """Reference cycles of the whole loop on transistors, started in lock from a running state."""
    names = {"MOD": [f"d_{name}_logic" for name in LOGIC_NETS[:5]],
             "RESIDUE": [f"d_{name}_logic" for name in LOGIC_NETS[5:]]}
    logic = logic_lines(setup, "loop_logic", {"N": n, "F": f, "GAIN": gain_word},
                        {"RST_N": ["d_rst_n"], "FBCLK": ["d_fbclk"]}, names, "ll_")
    target = ratio(n, f) * FREF
    cpu = 0.0
    stop = None

    def attempt(step):
        nonlocal cpu, stop
        state = {node: f"{value:.6g}" for node, value in rest_state(setup, icp, fit["vctrl"], f"{label}_preset_rest").items()}
        try:
            vctrl, running, first_edge = preset_run(setup, fit, icp, range_bits, logic, state, target, label, step)
        finally:
            cpu += setup.cpu.get(f"{label}_preset", 0.0)

        # Hold the last level a reference period longer when no feedback edge fell in a steady part,
        # so the run starts STATE_LEAD before an edge and never with FB high or an edge before arming
        if first_edge is None:
            progress(f"{label}_preset: no feedback edge in a steady part, run again with the last level {TREF*1e9:.0f} ns longer")
            try:
                vctrl, running, first_edge = preset_run(setup, fit, icp, range_bits, logic, state, target, label, step,
                                                        tail=TREF)
            finally:
                cpu += setup.cpu.get(f"{label}_preset", 0.0)
            if first_edge is None:
                raise BenchError(f"{label}_preset: no feedback edge in a steady part of the longer run")

        # Stop after the last reference edge and its pump pulse
        if first_edge is None:
            first_edge = ARM_TIME + TREF
        stop = first_edge + EDGE_ROOM + (SETTLED_EDGE + cycles) * TREF + CHARGE_AFTER + EDGE_ROOM
        progress(f"{label}: whole loop on transistors for {stop*1e9:.1f} ns at N = {n} + {f}/8192")
        start = {**running, "vctrl": f"{vctrl:.6f}", "xlf.vc1": f"{vctrl:.6f}", "cp_out": f"{vctrl:.6f}",
                 "ref": 0, "xref_driver.mid": "{vdd}",
                 **{node: f"{value:.6g}" for node, value in rest_state(setup, icp, vctrl, f"{label}_rest").items()}}
        deck = transistor_deck(setup, fit, vctrl, icp, range_bits, logic, stop, start, step, label, SAVED,
                               step_edge=step_edge)
        return setup.run(label, deck, outputs=[f"{label}.txt"])

    _, run_cpu = run_steps(setup, label, MAX_STEPS, attempt)
    cpu += run_cpu
    data = read_run(setup.folder / f"{label}.txt", [name.lower() for name in SAVED], stop)
    return analyse(data, setup.vdd, n, f, label, cpu, cycles, step_edge)


def analyse(data, vdd, n, f, label, cpu, cycles, step_edge):
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2)
    divout = measure.crossings(t, data["v(divout)"], vdd / 2)

    # The generator cannot start before it is armed, so an earlier REF edge is a power-up glitch
    early = ref_edges[ref_edges < ARM_TIME]
    if len(early):
        progress(f"{label}: REF crossed mid-supply before the generator was armed, at "
                 f"{', '.join(f'{edge*1e9:.3f}' for edge in early)} ns; those crossings are not reference edges")
    ref_edges = ref_edges[ref_edges >= ARM_TIME]

    # REF edges that answered the first feedback edges, ahead of the ring
    try:
        follow, ref_edges = loop_figures.followed_edges(ref_edges, fb_edges[fb_edges >= ARM_TIME], SETTLED_EDGE,
                                                        FOLLOW_MOST)
    except ValueError as error:
        raise BenchError(f"{label}: {error}") from None
    progress(f"{label}: REF answered the first {SETTLED_EDGE} feedback edges "
             f"{', '.join(f'{delay*1e12:.1f}' for delay in follow)} ps after them")
    divck = measure.crossings(t, data["v(divck)"], vdd / 2)
    if len(ref_edges) < cycles + 1:
        raise BenchError(f"{label}: {len(ref_edges)} reference edges, {cycles + 1} needed")
    ref_edges = ref_edges[:cycles + 1]
    errors = measure.phase_errors(ref_edges, fb_edges)
    wrong = loop_figures.missing_or_extra(ref_edges, fb_edges[fb_edges >= ARM_TIME])
    if wrong:
        raise BenchError(f"{label}: {wrong} reference cycles without exactly one FB edge")

    # Oscillator counts against the modulus in force
    window = divout[(divout > ref_edges[0] - TREF) & (divout < ref_edges[-1])]
    counts = measure.count_between(divck, window)
    if len(counts) < cycles - 1:
        raise BenchError(f"{label}: {len(counts)} division cycles in the window, at least {cycles - 1} needed")
    bits = [data[f"v({name})"] for name in LOGIC_NETS[:5]]
    moduli = loop_figures.cycle_moduli(t, bits, window, vdd / 2, MOD_READ)
    for k, (count, modulus) in enumerate(zip(counts, moduli)):
        if count != modulus:
            progress(f"{label}: division cycle ending {window[k+1]*1e9:.3f} ns counted {count}, modulus {modulus}")
    count_errors = loop_figures.count_errors(counts, moduli)

    # MOD and code must have changed at the constraints' budget, not earlier
    fbclk = measure.crossings(t, data["v(fbclk)"], vdd / 2)
    fbclk = fbclk[(fbclk > ref_edges[0] - TREF) & (fbclk < ref_edges[-1])]
    delays = loop_figures.change_delays(t, [data[f"v({name})"] for name in LOGIC_NETS], fbclk, vdd / 2)
    if f and not len(delays):
        raise BenchError(f"{label}: MOD and code did not change in a fractional run")
    if len(delays):
        early, late = measure.worst(delays, "min"), measure.worst(delays)
        progress(f"{label}: MOD and code changed {early*1e12:.1f} to {late*1e12:.1f} ps after FBCLK, "
                 f"budget {CODE_BUDGET*1e12:.0f} ps")
        if early < CODE_BUDGET - CODE_WINDOW or late > CODE_BUDGET:
            raise BenchError(f"{label}: MOD and code changed {early*1e12:.1f} to {late*1e12:.1f} ps after FBCLK, "
                             f"outside {(CODE_BUDGET - CODE_WINDOW)*1e12:.0f} to {CODE_BUDGET*1e12:.0f} ps")
    else:
        progress(f"{label}: integer run, MOD and code held steady, so their timing is not exercised")

    # Pump charge each cycle, from the pump's output current
    charges = loop_figures.pump_charges(t, data["i(vcp_out)"], ref_edges, CHARGE_AFTER)
    progress(f"{label}: phase errors {', '.join(f'{e*1e12:.1f}' for e in errors)} ps")
    progress(f"{label}: pump charge {', '.join(f'{q*1e15:.3f}' for q in charges)} fC")

    # The applied step must show, and the errors take both signs, before the sign figure means anything
    sign_errors = None
    if step_edge is not None and step_edge < len(errors):
        jump = errors[step_edge] - errors[step_edge - 1]
        if not abs(jump + 2 * OFFSET) < abs(OFFSET):
            raise BenchError(f"{label}: the phase error moved by {jump*1e12:+.1f} ps at reference edge {step_edge}, "
                             f"where the offset steps by {-2 * OFFSET * 1e12:+.0f} ps")
        sign_errors = loop_figures.sign_errors(charges, errors[1:])
        cancel = loop_figures.cycle_change_rms(errors, step_edge)
    else:
        cancel = loop_figures.cycle_change_rms(errors)
    power = measure.average_power(t, data["i(vdd)"], vdd, ref_edges[1], ref_edges[-1])
    inside = divck[(divck >= ref_edges[1]) & (divck <= ref_edges[-1])]
    frequency = measure.frequency(inside)
    progress(f"{label}: {len(counts)} division cycles, cpu {cpu:.0f} s")
    return {"count_errors": count_errors, "sign_errors": sign_errors, "cancel": cancel, "charges": charges,
            "power": power, "errors": errors, "cycles": len(counts), "frequency": frequency}


# ---------------------------------------------------------------- main

def publish(name, value, source):
    """Print a figure as soon as its run is done, so a later failure cannot take it away."""
    progress(f"{name} from the {source}")
    report(name, value)


def power_locked(result, target_hz):
    """The power run must count right, hold its phase and run at its target, or its power is not that of lock."""
    worst = measure.worst([abs(error) for error in result["errors"]])
    offset = loop_figures.relative_error(result["frequency"], target_hz)
    if result["count_errors"] or worst > LOCKED_ERROR or abs(offset) > LOCKED_FREQUENCY:
        raise BenchError(f"power run not in lock: {result['count_errors']} count errors, "
                         f"phase error up to {worst*1e12:.1f} ps, frequency {offset*100:+.3f}% from target")
    progress(f"power run in lock: frequency {result['frequency']/1e9:.5f} GHz, {offset*100:+.3f}% from target")


def main():
    parser = argparse.ArgumentParser(description="kerfrac loop bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--power", action="store_true", help="add the power run at any corner (by hand)")
    args = parser.parse_args()
    setup = Setup(LEAVES, corner=args.corner, folder=args.dir)
    progress(f"loop bench at {setup.corner} in {setup.folder}")
    fit = Fit(setup)

    # Fit the blocks at this corner
    cancel_hz = ratio(CANCEL_N, CANCEL_F) * FREF
    power_hz = ratio(POWER_N, POWER_F) * FREF
    runs = {}

    # Refine targets that share a band in one run
    targets = [ratio(SETTLE_N, SETTLE_F) * FREF, cancel_hz]
    if args.power or judged_at("power", setup.corner):
        targets.append(power_hz)
    fit.fit_bands(targets)
    case = settle_case(setup, fit)

    runs["settle"] = lambda: settling_run(setup, case["band"], case["dtc"], case["icp"], case["gain"])

    cancel_band = fit.band_curve(cancel_hz)
    cancel_range = range_table.range_bits(cancel_band['band'], CANCEL_N)
    cancel_dtc = fit.converter(cancel_hz, cancel_range)
    cancel_gain = round(2048 / cancel_dtc["gain"])
    cancel_icp = icp_table.icp(cancel_band["band"], CANCEL_N)
    runs["cancel"] = lambda: transistor_run(setup, cancel_band, cancel_icp, cancel_range, cancel_gain,
                                            CANCEL_N, CANCEL_F, "cancel")

    # Add the power run only where the power row is judged, because it is a third whole-loop run
    if args.power or judged_at("power", setup.corner):
        power_band = fit.band_curve(power_hz)
        power_range = range_table.range_bits(power_band['band'], POWER_N)
        power_icp = icp_table.icp(power_band["band"], POWER_N)
        runs["power"] = lambda: transistor_run(setup, power_band, power_icp, power_range, 2048,
                                               POWER_N, POWER_F, "power", cycles=POWER_CYCLES, step_edge=None)
    else:
        progress("power run left out: no power row at this corner")
    fit_cpu = cpu_seconds()
    progress(f"fits: cpu {fit_cpu:.0f} s")

    # Run side by side, each in its own ngspice process
    failures = []
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {pool.submit(job): name for name, job in runs.items()}
        for job in as_completed(jobs):
            name = jobs[job]
            try:
                result = job.result()
            except (BenchError, ValueError) as error:
                failures.append(f"{name}: {error}")
                progress(f"{name} run failed: {error}")
                continue
            if name == "settle":
                publish("lock_error_ps", result["lock_error"] * 1e12,
                        "settling run: behavioural oscillator, divider, phase3 and converter fitted at this corner; "
                        "detector, pump, filter, vset, bias, arbiter and lock sampler on transistors")
                try:
                    figure = model_agreement(setup, case, result)
                except (BenchError, ValueError) as error:
                    failures.append(f"model against the settling run: {error}")
                    progress(f"model against the settling run failed: {error}")
                    continue
                publish("model_error_pct", figure,
                        "real-number model, fitted from this bench's block runs at this corner, against the "
                        "settling run (schematic) on the same 100 ps reference step")
            elif name == "cancel":
                source = f"transistor run: whole loop on transistors, {CYCLES} reference cycles at N = {CANCEL_N} + {CANCEL_F}/8192"
                publish("count_errors", result["count_errors"], source)
                publish("sign_errors", result["sign_errors"], source)
                publish("cancel_error_ps", result["cancel"] * 1e12, source)
            elif name == "power":
                try:
                    power_locked(result, power_hz)
                except BenchError as error:
                    failures.append(str(error))
                    continue
                publish("power_mw", result["power"] * 1e3,
                        f"power run: whole loop on transistors in lock at 4.0 GHz, N = {POWER_N}, "
                        f"supply power over {POWER_CYCLES - 1} reference cycles")

    progress(f"loop bench cpu {cpu_seconds():.0f} s at {setup.corner}; last run of each deck: "
             + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in sorted(setup.cpu.items())))
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
