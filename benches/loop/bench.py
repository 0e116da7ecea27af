# Loop bench

import argparse
import importlib.util
import math
import pathlib
import resource
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kerfrac import measure, waves  # noqa: E402
from kerfrac.bench import ROOT, BenchError, Setup, progress, report  # noqa: E402

FREF = 250e6
TREF = 1 / FREF

LEAVES = [
    "bias", "pfd", "cp_amp", "lf", "vset", "bbpd", "lockdet",
    "vco_stage", "d2s", "div23", "retime_ff",
    "pi_unit", "schmitt", "mux2", "code_latch",
]
PARENTS = ["cp", "vco", "divider", "phase3", "dtc_stage", "code_reg", "dtc"]

SETTLE_N, SETTLE_F = 12, 2592
CANCEL_N, CANCEL_F = 15, 2592
POWER_N, POWER_F = 16, 0

# Behavioural divider edge: tanh width and FB2 delay, in oscillator cycles
EDGE_WIDTH = 0.01
FB2_DELAY = 1.5


def load(block):
    """Import a block bench's module for its fit functions."""
    path = ROOT / "benches" / block / "bench.py"
    spec = importlib.util.spec_from_file_location(f"bench_{block}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cpu_seconds():
    """CPU time of the simulations this bench has run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ratio(n, f):
    return n + f / 8192


def build_cosim(setup, wrapper, **params):
    """Compile a co-simulation wrapper with its parameters into the run folder."""
    name = wrapper + "_" + "_".join(f"{key}{value}" for key, value in params.items())
    target = setup.folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)]
    command += [f"-P{wrapper}.{key}={value}" for key, value in params.items()]
    command += [str(ROOT / "rtl/dsm.sv"), str(ROOT / "rtl/scaler.sv"), str(ROOT / f"benches/loop/{wrapper}.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"iverilog failed for {wrapper}: {result.stderr.strip()}")
    return target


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
        self.vco = load("vco")
        self.dtc = load("dtc")
        self.pump = load("pfdcp")

    def band_curve(self, target_hz):
        """Pick the band that holds the target nearest mid-window, and fit f(VCTRL) there."""
        vdd = self.setup.vdd
        low, high = 0.2, vdd - 0.2
        middle = (low + high) / 2
        band = 8
        tried = {}
        for _ in range(6):
            if band in tried:
                break
            f_low = self.vco.measure(self.setup, band, low)
            f_high = self.vco.measure(self.setup, band, high)
            tried[band] = (f_low, f_high)
            progress(f"band {band}: {f_low/1e9:.3f} to {f_high/1e9:.3f} GHz")
            if target_hz < f_low and band > 0:
                band -= 1
            elif target_hz > f_high and band < 15:
                band += 1
            else:
                break
        f_low, f_high = tried[band]
        if not f_low <= target_hz <= f_high:
            raise BenchError(f"no band holds {target_hz/1e9:.4f} GHz (band {band}: {f_low/1e9:.3f} to {f_high/1e9:.3f})")

        # Three points about the crossing for a quadratic
        guess = low + (target_hz - f_low) / (f_high - f_low) * (high - low)
        points = [max(low, guess - 0.03), guess, min(high, guess + 0.03)]
        freqs = [self.vco.measure(self.setup, band, v) for v in points]
        coeffs = fit_quadratic(points, freqs)
        vctrl = solve_quadratic(coeffs, target_hz, guess)
        gain = coeffs[1] + 2 * coeffs[2] * vctrl
        progress(f"band {band}: VCTRL {vctrl:.4f} V for {target_hz/1e9:.4f} GHz, Kvco {gain/1e9:.3f} GHz/V")
        return {"band": band, "vctrl": vctrl, "kvco": gain, "coeffs": coeffs, "points": points, "freqs": freqs}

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
        progress(f"pump at ICP {icp}: up {up*1e6:.2f} uA, down {down*1e6:.2f} uA")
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


def pump_code(kvco, n_ratio, rscale):
    """ICP for a crossover near 3.5 MHz: Icp R1 Kvco / (N w) = 1."""
    crossover = 2 * math.pi * 3.5e6
    resistor = 6e3 * rscale
    current = n_ratio * crossover / (resistor * kvco)
    return max(0, min(15, round(current / 2.5e-6) - 1))


def range_code(freq_hz):
    """Interpolator bank setting by frequency, as the logic derives it from the band."""
    if freq_hz < 2.5e9:
        return 3
    if freq_hz < 3.0e9:
        return 2
    if freq_hz < 3.5e9:
        return 1
    return 0


# ---------------------------------------------------------------- settling run

def loop_core(icp, hold_level="0", cp_enable="{vdd}"):
    """Detector, pump, filter, vset, bias, arbiter and lock sampler, all on transistors."""
    return f"""
xbias isnk VDD 0 bias
xpfd REF FB up up_b dn dn_b VDD 0 pfd
xcp up up_b dn dn_b cp_en {bus('icp', 4)} isnk VCTRL VDD 0 cp
xlf VCTRL 0 lf
xvset hold VCTRL VDD 0 vset
xbbpd REF FB early VDD 0 bbpd
xlockdet REF FB up dn phase_ok VDD 0 lockdet
Cw_early early 0 {{1f*cscale}}
Cw_phase_ok phase_ok 0 {{1f*cscale}}
{static_bits('icp', icp, 4)}
Vhold hold 0 {hold_level}
Vcp_en cp_en 0 {cp_enable}
"""


def reference_source(first_edge):
    """250 MHz reference with real edges through a pad driver."""
    return f"""
Vref_src ref_src 0 PULSE(0 {{vdd}} {first_edge:.6e} 20p 20p {TREF/2 - 20e-12:.6e} {TREF:.6e})
xref_driver ref_src REF VDD 0 pad_driver
Cw_ref REF 0 {{cwire*cscale}}
"""


def settling_deck(setup, fit, dtc, icp, gain_word, vvp, stop, step_error):
    """Behavioural fractional divider (fitted oscillator, divider, phase3 and converter) around the transistor loop."""
    c0, c1, c2 = fit["coeffs"]
    frequency = c0 + c1 * fit["vctrl"] + c2 * fit["vctrl"] ** 2
    s0 = 8
    first_fb = s0 / frequency
    names = ["arm"] + [f"s{bit}" for bit in range(15, -1, -1)] + [f"code{bit}" for bit in range(6, -1, -1)]
    names += [f"mod{bit}" for bit in range(4, -1, -1)] + [f"residue{bit}" for bit in range(6, -1, -1)]
    count = " + ".join(f"{2**bit}*v(s{bit})" for bit in range(16))
    code = " + ".join(f"{2**bit}*v(code{bit})" for bit in range(7))
    return f"""* kerfrac settling run
{setup.preamble(parents=['cp'])}
{driver_cells()}
{BRIDGES}
Vdd VDD 0 {{vdd}}
{reference_source(first_fb + step_error)}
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

* Accumulator and target counter in co-simulation
Vrst rst_n 0 PWL(0 0 100p 0 120p {{vdd}})
aadc [rst_n FB fb2_raw] [d_rst_n d_fb d_fb2] adc_half
{dac_bits(names)}
.model behave d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=20p
alogic [d_rst_n d_fb d_fb2] [{' '.join('d_' + name for name in names)}] behave

.ic v(VCTRL)={fit['vctrl']:.6f} v(xlf.vc1)={fit['vctrl']:.6f} v(vphase)=0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop:.6e} 0 5p
wrdata settle.txt v(REF) v(FB) v(VCTRL)
.endc
.end
"""


def settling_run(setup, fit, dtc, icp, gain_word):
    stop = 1e-6 + 4e-9
    vvp = build_cosim(setup, "cosim_behave", N=SETTLE_N, F=SETTLE_F, GAIN=gain_word, S0=8)
    deck = settling_deck(setup, fit, dtc, icp, gain_word, vvp, stop, step_error=100e-12)
    progress("settling run: 1 us from a 100 ps phase error, behavioural fractional divider")
    started = cpu_seconds()
    setup.run("settle", deck)
    data = waves.read(setup.folder / "settle.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    ref_edges = measure.crossings(data["time"], data["v(ref)"], setup.vdd / 2)
    fb_edges = measure.crossings(data["time"], data["v(fb)"], setup.vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < 200:
        raise BenchError(f"settling run: only {len(errors)} reference cycles paired")
    lock_error = measure.rms_about_mean(errors[-32:])
    progress(f"settling run: {len(errors)} cycles, first error {errors[0]*1e12:.1f} ps, "
             f"mean of last 32 {sum(errors[-32:])/32*1e12:.2f} ps, cpu {cpu_seconds()-started:.0f} s")
    return {"lock_error": lock_error, "errors": errors, "ref_edges": ref_edges}


# ---------------------------------------------------------------- transistor run

def transistor_deck(setup, fit, icp, range_bits, vvp, stop, ref_first=None, enable_at=None, probes=()):
    """The whole loop on transistors, with the accumulator and scaler in co-simulation.

    Without ref_first the pump stays off and no reference runs, which finds the
    feedback edges that the closed run aligns its reference to.
    """
    names = [f"mod{bit}" for bit in range(4, -1, -1)] + [f"code{bit}" for bit in range(6, -1, -1)]
    if ref_first is None:
        reference = "Vref REF 0 0\n"
        enable = "0"
    else:
        reference = reference_source(ref_first)
        enable = f"PWL(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {{vdd}})"
    saved = " ".join(["v(REF)", "v(FB)", "v(DIVOUT)", "v(DIVCK)", "v(FBCLK)", "v(VCTRL)", "v(up)", "v(dn)", "i(Vdd)"]
                     + [f"v({name})" for name in names] + list(probes))
    return f"""* kerfrac loop on transistors
{setup.preamble(parents=PARENTS)}
{driver_cells()}
{BRIDGES}
Vdd VDD 0 {{vdd}}
{reference}
{loop_core(icp, cp_enable=enable)}

* Oscillator, output buffer and spine
xvco VCTRL vco_en {bus('band', 4)} outp outn DIVCK phck phck_b VDD 0 vco
{static_bits('band', fit['band'], 4)}
Vvco_en vco_en 0 {{vdd}}
xd2s outp outn CLKOUT VDD 0 d2s
Cspine CLKOUT 0 {{25f*cscale}}

* Fractional divider
xdivider DIVCK {bus('mod', 5)} DIVOUT VDD 0 divider
xphase3 DIVOUT phck phck_b p0 p05 p1 FBCLK VDD 0 phase3
xdtc p0 p05 p1 {bus('code', 7)} {bus('range', 2)} FB VDD 0 dtc
{static_bits('range', range_bits, 2)}

* Accumulator and scaler in co-simulation
Vrst rst_n 0 PWL(0 0 100p 0 120p {{vdd}})
aadc [rst_n FBCLK] [d_rst_n d_fbclk] adc_half
{dac_bits(names)}
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=20p
alogic [d_rst_n d_fbclk] [{' '.join('d_' + name for name in names)}] logic

.ic v(VCTRL)={fit['vctrl']:.6f} v(xlf.vc1)={fit['vctrl']:.6f}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 2p
wrdata transistor.txt {saved}
.endc
.end
"""


LF_C1 = 30e-12
LF_C2 = 1.5e-12
OFFSET = -20e-12
CYCLES = 10
SETTLED_EDGE = 2


def bus_value(data, prefix, width, at, vdd):
    """Value of a bus of analog bridge outputs at one time."""
    import numpy
    value = 0
    for bit in range(width):
        level = numpy.interp(at, data["time"], data[f"v({prefix}{bit})"])
        value += (1 << bit) * (level > vdd / 2)
    return int(value)


def transistor_run(setup, fit, icp, range_bits, gain_word, n, f, label, probes=()):
    """Ten reference cycles of the whole loop on transistors, started in lock."""
    vdd = setup.vdd
    vvp = build_cosim(setup, "cosim_loop", N=n, F=f, GAIN=gain_word)
    names = ["v(ref)", "v(fb)", "v(divout)", "v(divck)", "v(fbclk)", "v(vctrl)", "v(up)", "v(dn)"]

    # Find the feedback edges with the pump off
    started = cpu_seconds()
    stop = (SETTLED_EDGE + 1.5) * TREF
    setup.run(f"{label}_open", transistor_deck(setup, fit, icp, range_bits, vvp, stop))
    (setup.folder / "transistor.txt").rename(setup.folder / f"{label}_open.txt")
    data = waves.read(setup.folder / f"{label}_open.txt", names)
    fb_edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    divck = measure.crossings(data["time"], data["v(divck)"], vdd / 2)
    if len(fb_edges) <= SETTLED_EDGE:
        raise BenchError(f"{label}: only {len(fb_edges)} feedback edges in {stop*1e9:.1f} ns with the pump off")
    tail = divck[divck > divck[-1] - 4e-9]
    progress(f"{label}: oscillator {measure.frequency(tail)/1e9:.4f} GHz with the pump off, "
             f"feedback edges at {', '.join(f'{edge*1e9:.3f}' for edge in fb_edges)} ns, cpu {cpu_seconds()-started:.0f} s")

    # Close the loop with the reference aligned to a settled edge
    ref_first = fb_edges[SETTLED_EDGE] - OFFSET
    enable_at = ref_first + 150e-12
    stop = ref_first + (CYCLES + 0.6) * TREF
    started = cpu_seconds()
    setup.run(label, transistor_deck(setup, fit, icp, range_bits, vvp, stop, ref_first, enable_at, probes))
    (setup.folder / "transistor.txt").rename(setup.folder / f"{label}.txt")
    cpu = cpu_seconds() - started
    extra = [f"v({name})" for name in [f"mod{bit}" for bit in range(5)] + [f"code{bit}" for bit in range(7)]]
    data = waves.read(setup.folder / f"{label}.txt", names + ["v(xlf.vc1)", "i(vdd)"] + extra)
    return analyse(data, vdd, n, f, label, cpu, setup.cscale)


def analyse(data, vdd, n, f, label, cpu, cscale):
    import numpy
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2)
    divout = measure.crossings(t, data["v(divout)"], vdd / 2)
    divck = measure.crossings(t, data["v(divck)"], vdd / 2)
    if len(ref_edges) < CYCLES + 1:
        raise BenchError(f"{label}: {len(ref_edges)} reference edges, {CYCLES + 1} needed")
    ref_edges = ref_edges[:CYCLES + 1]
    errors = measure.phase_errors(ref_edges, fb_edges)

    # Oscillator counts against the modulus in force
    window = divout[(divout > ref_edges[0] - TREF) & (divout < ref_edges[-1])]
    counts = measure.count_between(divck, window)
    count_errors = 0
    for k, count in enumerate(counts):
        modulus = bus_value(data, "mod", 5, window[k + 1] - 0.3e-9, vdd)
        if count != modulus:
            count_errors += 1
            progress(f"{label}: division cycle ending {window[k+1]*1e9:.3f} ns counted {count}, modulus {modulus}")

    # Pump charge each cycle against the phase error's sign
    c1, c2 = LF_C1 * cscale, LF_C2 * cscale
    sign_errors = 0
    charges = []
    for k in range(1, CYCLES + 1):
        start, end = ref_edges[k] - 1e-9, ref_edges[k] + 2e-9
        dv1 = numpy.interp(end, t, data["v(xlf.vc1)"]) - numpy.interp(start, t, data["v(xlf.vc1)"])
        dv2 = numpy.interp(end, t, data["v(vctrl)"]) - numpy.interp(start, t, data["v(vctrl)"])
        charge = c1 * dv1 + c2 * dv2
        charges.append(charge)
        # FB late (positive error) must pump up
        if charge * errors[k] <= 0:
            sign_errors += 1
    cancel = measure.rms_cycle_change(errors)
    power = measure.average_power(t, data["i(vdd)"], vdd, ref_edges[1], ref_edges[-1])
    progress(f"{label}: phase errors {', '.join(f'{e*1e12:.1f}' for e in errors)} ps")
    progress(f"{label}: pump charge {', '.join(f'{q*1e15:.2f}' for q in charges)} fC")
    progress(f"{label}: {len(counts)} division cycles, cpu {cpu:.0f} s")
    return {"count_errors": count_errors, "sign_errors": sign_errors, "cancel": cancel,
            "power": power, "errors": errors, "cycles": len(counts)}


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser(description="kerfrac loop bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--skip-settling", action="store_true")
    parser.add_argument("--skip-transistor", action="store_true")
    args = parser.parse_args()
    setup = Setup(LEAVES, corner=args.corner, folder=args.dir)
    progress(f"loop bench at {setup.corner} in {setup.folder}")
    fit = Fit(setup)

    # Fit the blocks at this corner
    settle_hz = ratio(SETTLE_N, SETTLE_F) * FREF
    cancel_hz = ratio(CANCEL_N, CANCEL_F) * FREF
    settle_band = fit.band_curve(settle_hz)
    settle_range = range_code(settle_hz)
    settle_dtc = fit.converter(settle_hz, settle_range)
    icp = pump_code(settle_band["kvco"], ratio(SETTLE_N, SETTLE_F), setup.rscale)
    fit.pump_current(icp)
    settle_gain = round(2048 / settle_dtc["gain"])
    progress(f"preset: ICP {icp}, GAIN {settle_gain}, band {settle_band['band']}, VCTRL {settle_band['vctrl']:.4f} V")

    figures = {}
    if not args.skip_settling:
        settled = settling_run(setup, settle_band, settle_dtc, icp, settle_gain)
        figures["lock_error_ps"] = (settled["lock_error"] * 1e12,
                                    "settling run: behavioural oscillator, divider, phase3 and converter fitted at this corner; "
                                    "detector, pump, filter, vset, bias, arbiter and lock sampler on transistors")

    if not args.skip_transistor:
        cancel_band = fit.band_curve(cancel_hz)
        cancel_range = range_code(cancel_hz)
        cancel_dtc = fit.converter(cancel_hz, cancel_range)
        cancel_gain = round(2048 / cancel_dtc["gain"])
        cancel_icp = pump_code(cancel_band["kvco"], ratio(CANCEL_N, CANCEL_F), setup.rscale)
        result = transistor_run(setup, cancel_band, cancel_icp, cancel_range, cancel_gain, CANCEL_N, CANCEL_F, "cancel")
        source = f"transistor run: whole loop on transistors, {CYCLES} reference cycles at N = {CANCEL_N} + {CANCEL_F}/8192"
        figures["count_errors"] = (result["count_errors"], source)
        figures["sign_errors"] = (result["sign_errors"], source)
        figures["cancel_error_ps"] = (result["cancel"] * 1e12, source)

        if setup.corner == "tt":
            power_hz = ratio(POWER_N, POWER_F) * FREF
            power_band = fit.band_curve(power_hz)
            power_range = range_code(power_hz)
            power_icp = pump_code(power_band["kvco"], ratio(POWER_N, POWER_F), setup.rscale)
            result = transistor_run(setup, power_band, power_icp, power_range, 2048, POWER_N, POWER_F, "power")
            figures["power_mw"] = (result["power"] * 1e3,
                                   f"power run: whole loop on transistors in lock at 4.0 GHz, N = {POWER_N}, "
                                   f"supply power over {CYCLES - 1} reference cycles")

    for name, (value, source) in figures.items():
        progress(f"{name} from the {source}")
        report(name, value)
    progress(f"loop bench cpu {cpu_seconds():.0f} s at {setup.corner}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
