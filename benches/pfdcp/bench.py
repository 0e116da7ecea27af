#!/usr/bin/env python3
"""Detector, pump, bias, preset, arbiter and lock sampler bench"""

import argparse
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kerfrac.bench import BenchError, Setup, progress, report, run_main  # noqa: E402

LEAVES = ["bias", "pfd", "cp_amp", "lf", "vset", "bbpd", "lockdet"]
PARENTS = ["cp"]
RAMP = 1.0e-9
ICP_NOMINAL = 6
PUMP_SETTLE = 200e-9
# The current is read from down pulses alone. An up pulse alone steps the dump node, and
# the replica loop raises the source current within the pulse (8% over 200 ps at tt).
ALONE = (0.1e-9, 0.2e-9)
WORKERS = 2

DRIVER = """
* kit inverter pair standing in for a pad driver or a logic output, on its own supply
.subckt bench_driver a y vdd vss
Nn1 m a vss vss nmos_rvt l=20n nfin=3
Np1 m a vdd vdd pmos_rvt l=20n nfin=3
Nn2 y m vss vss nmos_rvt l=20n nfin=3
Np2 y m vdd vdd pmos_rvt l=20n nfin=3
.ends bench_driver
"""


def preamble(setup, title, ramp=RAMP):
    """Deck start: title, models, cells, drivers and the supply.

    The supply ramps from zero, because a start from full supply failed to
    converge at ff with the detector in the deck.
    """
    supply = f"pwl(0 0 {ramp} {setup.vdd})"
    return (f"* {title}\n" + setup.preamble(parents=PARENTS) + DRIVER
            + f"Vdd vdd 0 {supply}\nVdrive vdrive 0 {supply}\n")


def pwl_pulses(vdd, pulses, edge=10e-12):
    """PWL text for rectangular pulses given as (start, width) in seconds."""
    points = ["0 0"]
    for start, width in pulses:
        points += [f"{start:.6g} 0", f"{start + edge:.6g} {vdd}",
                   f"{start + width:.6g} {vdd}", f"{start + width + edge:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def measures(log, names):
    """Values of the named meas lines; any missing or failed one is an error."""
    values = {}
    for name in names:
        if re.search(rf"(?m)^\s*meas\s+\w+\s+{name}\s.*failed", log):
            raise BenchError(f"measurement {name} failed")
        found = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
        if not found:
            raise BenchError(f"measurement {name} missing")
        values[name] = float(found.group(1))
    return values


def control(stop, step, lines):
    return (".control\nset num_threads=1\noption method=trap\n"
            f"tran {step} {stop}\n" + "\n".join(lines) + "\n.endc\n.end\n")


def pump_marks():
    """Times at which the VCTRL charge is read, around the pulse windows."""
    settle = PUMP_SETTLE
    return [settle - 0.5e-9, settle + 2.5e-9, settle + 5.5e-9, settle + 15.5e-9, settle + 23.5e-9]


def pump_deck(setup, icp, vctrl, enable=True):
    """Pump with its own bias and ideal VCTRL; both pulses together, then down alone."""
    vdd = setup.vdd
    settle = PUMP_SETTLE
    both = [(settle, 0.5e-9), (settle + 3e-9, 1.0e-9)]
    alone = [(settle + 6e-9, ALONE[0]), (settle + 21e-9, ALONE[1])]
    bits = [(icp >> k) & 1 for k in range(4)]
    marks = pump_marks()
    deck = preamble(setup, f"pump at icp {icp}, vctrl {vctrl:.3f}")
    deck += f"""
* pulses through kit inverters, complements from their own drivers
Vup up_src 0 {pwl_pulses(vdd, both)}
Vdn dn_src 0 {pwl_pulses(vdd, both + alone)}
Bupb upb_src 0 v={vdd}-v(up_src)
Bdnb dnb_src 0 v={vdd}-v(dn_src)
Xup_drive up_src up vdrive 0 bench_driver
Xupb_drive upb_src upb vdrive 0 bench_driver
Xdn_drive dn_src dn vdrive 0 bench_driver
Xdnb_drive dnb_src dnb vdrive 0 bench_driver

* pump and its bias
Xbias isnk vdd 0 bias
Xcp up upb dn dnb en icp3 icp2 icp1 icp0 isnk vctrl vdd 0 cp
Ven en_src 0 pwl(0 0 {RAMP} {vdd if enable else 0})
Xen_drive en_src en vdrive 0 bench_driver
"""
    for k in range(4):
        deck += f"Vicp{k} icp{k}_src 0 pwl(0 0 {RAMP} {vdd * bits[k]})\nXicp{k}_drive icp{k}_src icp{k} vdrive 0 bench_driver\n"
    # Ramp VCTRL with the supply: a start at 0.2 V with the supply at zero gave NaN at ff.
    deck += f"Vctrl vctrl 0 pwl(0 0 {RAMP} {vctrl})\n"
    lines = ["let charge = integ(i(Vctrl))"]
    lines += [f"meas tran q{k} find charge at={t:.6g}" for k, t in enumerate(marks)]
    lines += [f"meas tran vdump find v(xcp.vdump) at={marks[0]:.6g}",
              f"meas tran vbp_early find v(xcp.vbp) at={marks[0] - 20e-9:.6g}",
              f"meas tran vbp_late find v(xcp.vbp) at={marks[0]:.6g}"]
    return deck + control(marks[-1] + 0.5e-9, "5p", lines)


def pump_run(setup, icp, vctrl, enable=True):
    """Up and down currents (A) from charge differences, which cancel the switching edges,
    and the average current into VCTRL over the pulses."""
    name = f"pump_icp{icp}_{round(vctrl * 1000)}mv" + ("" if enable else "_off")
    log = setup.run(name, pump_deck(setup, icp, vctrl, enable))
    m = measures(log, ["q0", "q1", "q2", "q3", "q4", "vdump", "vbp_early", "vbp_late"])
    net_short, net_long = m["q1"] - m["q0"], m["q2"] - m["q1"]
    down_short, down_long = m["q3"] - m["q2"], m["q4"] - m["q3"]
    current_down = -(down_long - down_short) / (ALONE[1] - ALONE[0])
    current_up = current_down + (net_long - net_short) / 0.5e-9
    drift = m["vbp_late"] - m["vbp_early"]
    if enable and (abs(m["vdump"] - vctrl) > 0.025 or abs(drift) > 1e-3):
        raise BenchError(f"{name}: replica loop not settled, dump at {m['vdump']:.4f} V, "
                         f"vbp moved {drift * 1e3:.2f} mV in the last 20 ns")
    marks = pump_marks()
    average = (m["q4"] - m["q0"]) / (marks[4] - marks[0])
    return current_up, current_down, average


def pump_current(setup, icp):
    """Up and down currents in amperes at VCTRL = vdd/2."""
    current_up, current_down, _ = pump_run(setup, icp, setup.vdd / 2)
    return current_up, current_down


def reset_pulse(setup):
    """Overlap of UP and DN with REF and FB aligned, and UP width with REF 200 ps ahead."""
    vdd = setup.vdd
    period = 4e-9
    edges = [2e-9 + k * period for k in range(3)]
    ref = [(t, period / 2) for t in edges]
    fb = [(edges[0], period / 2), (edges[1], period / 2), (edges[2] + 200e-12, period / 2)]
    deck = preamble(setup, "detector reset pulse")
    deck += f"""
Vref ref_src 0 {pwl_pulses(vdd, ref)}
Vfb fb_src 0 {pwl_pulses(vdd, fb)}
Xref_drive ref_src ref vdrive 0 bench_driver
Xfb_drive fb_src fb vdrive 0 bench_driver
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xbias isnk vdd 0 bias
Xcp up upb dn dnb vdd 0 vdd vdd 0 isnk vctrl vdd 0 cp
Vctrl vctrl 0 pwl(0 0 {RAMP} {vdd / 2})
Xbbpd ref fb early vdd 0 bbpd
Xlockdet ref fb up dn phase_ok vdd 0 lockdet
"""
    half = vdd / 2
    lines = [f"meas tran up_rise when v(up)={half} rise=2",
             f"meas tran up_fall when v(up)={half} fall=2",
             f"meas tran dn_rise when v(dn)={half} rise=2",
             f"meas tran dn_fall when v(dn)={half} fall=2",
             f"meas tran lead_up_width trig v(up) val={half} rise=3 targ v(up) val={half} fall=3",
             f"meas tran lead_dn_width trig v(dn) val={half} rise=3 targ v(dn) val={half} fall=3"]
    log = setup.run("reset_pulse", deck + control(edges[2] + 1e-9, "0.5p", lines))
    m = measures(log, ["up_rise", "up_fall", "dn_rise", "dn_fall", "lead_up_width", "lead_dn_width"])
    overlap = min(m["up_fall"], m["dn_fall"]) - max(m["up_rise"], m["dn_rise"])
    return overlap, m["lead_up_width"], m["lead_dn_width"]


def bbpd_offset(setup):
    """FB lead at which EARLY flips, from one run of cycles with FB stepping past REF."""
    vdd = setup.vdd
    period = 2.5e-9
    leads = [3e-12, -3e-12, 1e-12, -1e-12, 0.5e-12, -0.5e-12, 0.25e-12, -0.25e-12]
    edges = [2e-9 + k * period for k in range(len(leads))]
    deck = preamble(setup, "arbiter offset")
    deck += f"""
Vref ref_src 0 {pwl_pulses(vdd, [(t, period / 2) for t in edges])}
Vfb fb_src 0 {pwl_pulses(vdd, [(t - lead, period / 2) for t, lead in zip(edges, leads)])}
Xref_drive ref_src ref vdrive 0 bench_driver
Xfb_drive fb_src fb vdrive 0 bench_driver
Xbbpd ref fb early vdd 0 bbpd
* logic input stand-in, one gate of 2 fins
Nload_p early_load early vdrive vdrive pmos_lvt l=20n nfin=2
Nload_n early_load early 0 0 nmos_lvt l=20n nfin=2
"""
    lines = [f"meas tran early{k} find v(early) at={t + 1e-9:.6g}" for k, t in enumerate(edges)]
    lines += [f"meas tran skew{k} trig v(fb) val={vdd / 2} rise={k + 1} targ v(ref) val={vdd / 2} rise={k + 1}"
              for k in range(len(edges))]
    names = [f"early{k}" for k in range(len(edges))] + [f"skew{k}" for k in range(len(edges))]
    log = setup.run("bbpd_offset", deck + control(edges[-1] + 1.5e-9, "0.2p", lines))
    m = measures(log, names)
    decisions = []
    for k in range(len(edges)):
        level = m[f"early{k}"] / vdd
        if 0.2 < level < 0.8:
            raise BenchError(f"EARLY undecided 1 ns after REF at a lead of {m[f'skew{k}'] * 1e12:.2f} ps")
        decisions.append((m[f"skew{k}"], level > 0.5))
    decisions.sort()
    early = [lead for lead, high in decisions if high]
    late = [lead for lead, high in decisions if not high]
    if not early or not late or min(early) < max(late):
        raise BenchError(f"EARLY does not switch once with the FB lead: {decisions}")
    return (min(early) + max(late)) / 2, (min(early) - max(late)) / 2


def lockdet_states(setup):
    """PHASE_OK at the end of runs of cycles with FB on time, 200 ps early and 200 ps late."""
    vdd = setup.vdd
    period = 4e-9
    offsets = [0.0] * 3 + [-200e-12] * 3 + [0.0] * 3 + [200e-12] * 3
    edges = [2e-9 + k * period for k in range(len(offsets))]
    deck = preamble(setup, "lock sampler")
    deck += f"""
Vref ref_src 0 {pwl_pulses(vdd, [(t, period / 2) for t in edges])}
Vfb fb_src 0 {pwl_pulses(vdd, [(t + offset, period / 2) for t, offset in zip(edges, offsets)])}
Xref_drive ref_src ref vdrive 0 bench_driver
Xfb_drive fb_src fb vdrive 0 bench_driver
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xbias isnk vdd 0 bias
Xcp up upb dn dnb vdd 0 vdd vdd 0 isnk vctrl vdd 0 cp
Vctrl vctrl 0 pwl(0 0 {RAMP} {vdd / 2})
Xbbpd ref fb early vdd 0 bbpd
Xlockdet ref fb up dn phase_ok vdd 0 lockdet
* logic input stand-ins, one gate of 2 fins each
Nload1_p ok_load phase_ok vdrive vdrive pmos_lvt l=20n nfin=2
Nload1_n ok_load phase_ok 0 0 nmos_lvt l=20n nfin=2
Nload2_p early_load early vdrive vdrive pmos_lvt l=20n nfin=2
Nload2_n early_load early 0 0 nmos_lvt l=20n nfin=2
"""
    reads = {"zero": edges[2] + 3e-9, "early": edges[5] + 3e-9, "again": edges[8] + 3e-9, "late": edges[11] + 3e-9}
    lines = [f"meas tran ok_{name} find v(phase_ok) at={t:.6g}" for name, t in reads.items()]
    lines += [f"meas tran sample_delay trig v(ref) val={vdd / 2} rise=3 targ v(xlockdet.di_ref_late) val={vdd / 2} rise=3",
              f"meas tran supply avg i(Vdd) from={edges[0]:.6g} to={edges[3]:.6g}"]
    log = setup.run("lockdet", deck + control(edges[-1] + 3.5e-9, "1p", lines))
    m = measures(log, [f"ok_{name}" for name in reads] + ["sample_delay", "supply"])
    states = {name: m[f"ok_{name}"] / vdd for name in reads}
    for name, level in states.items():
        if 0.2 < level < 0.8:
            raise BenchError(f"PHASE_OK at {level * vdd:.3f} V in the {name} run")
    return ({name: int(level > 0.5) for name, level in states.items()},
            m["sample_delay"], -m["supply"] * vdd)


def bias_start(setup):
    """Reference current into the pump after a 1 us supply ramp, and when it came up."""
    vdd = setup.vdd
    ramp = 1e-6
    deck = preamble(setup, "bias start-up", ramp=ramp)
    deck += """
Xbias isnk vdd 0 bias
Vsense isnk isnk_pump 0
Xcp 0 vdd 0 vdd 0 0 0 0 0 isnk_pump vctrl vdd 0 cp
Xlf vctrl 0 lf
"""
    lines = ["meas tran bias_current find i(Vsense) at=2u",
             "meas tran supply find i(Vdd) at=2u",
             "meas tran start when i(Vsense)=-5u fall=1",
             "meas tran start_vdd find v(vdd) when i(Vsense)=-5u fall=1"]
    log = setup.run("bias_start", deck + control(2.05e-6, "2n", lines))
    m = measures(log, ["bias_current", "supply", "start", "start_vdd"])
    return m["bias_current"], m["start_vdd"]


def vset_settle(setup, start_high):
    """VCTRL 100 ns after HOLD rises, from a rail, with the filter on it."""
    vdd = setup.vdd
    initial = vdd if start_high else 0.0
    deck = preamble(setup, "preset from " + ("vdd" if start_high else "ground"))
    deck += f"""
Vhold hold_src 0 pwl(0 0 2n 0 2.02n {vdd})
Xhold_drive hold_src hold vdrive 0 bench_driver
Xvset hold vctrl vdd 0 vset
Xlf vctrl 0 lf
.ic v(vctrl)={initial} v(xlf.vc1)={initial}
"""
    lines = ["meas tran hold_rise when v(hold)={} rise=1".format(vdd / 2),
             "meas tran vctrl_100 find v(vctrl) at=102.1n"]
    # Keep the step at 20 ps: at 100 ps the solver stalled on the HOLD edge at tt.
    log = setup.run("vset_" + ("high" if start_high else "low"), deck + control(103e-9, "20p", lines))
    m = measures(log, ["hold_rise", "vctrl_100"])
    return m["vctrl_100"] - vdd / 2


def vset_leak(setup):
    """Current into the preset with HOLD low at both ends of the control window."""
    vdd = setup.vdd
    deck = preamble(setup, "preset leakage")
    deck += f"""
Vhold hold_src 0 0
Xhold_drive hold_src hold vdrive 0 bench_driver
Xvset_low hold vlow vdd 0 vset
Xvset_high hold vhigh vdd 0 vset
Vlow vlow 0 0.2
Vhigh vhigh 0 {vdd - 0.2}
"""
    lines = ["meas tran leak_low find i(Vlow) at=9n", "meas tran leak_high find i(Vhigh) at=9n"]
    log = setup.run("vset_leak", deck + control(10e-9, "50p", lines))
    m = measures(log, ["leak_low", "leak_high"])
    return max(abs(m["leak_low"]), abs(m["leak_high"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    setup = Setup(LEAVES, corner=args.corner, folder=args.dir)
    vdd = setup.vdd
    window = [0.2, vdd / 2, vdd - 0.2]
    progress(f"corner {setup.corner}, vdd {vdd} V, run folder {setup.folder}")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        progress("pump at three control voltages, pump disabled, detector reset")
        pumps = {v: pool.submit(pump_run, setup, ICP_NOMINAL, v) for v in window}
        pump_off = pool.submit(pump_run, setup, ICP_NOMINAL, vdd / 2, False)
        pulse = pool.submit(reset_pulse, setup)
        progress("arbiter, lock sampler, bias start-up and preset")
        arbiter = pool.submit(bbpd_offset, setup)
        sampler = pool.submit(lockdet_states, setup)
        start = pool.submit(bias_start, setup)
        settle = [pool.submit(vset_settle, setup, high) for high in (False, True)]
        leak = pool.submit(vset_leak, setup)

        currents = {v: pumps[v].result() for v in window}
        current_up, current_down, _ = currents[vdd / 2]
        report("icp_up_ua", current_up * 1e6)
        report("icp_dn_ua", current_down * 1e6)
        mismatch = [200 * (up - down) / (up + down) for up, down, _ in currents.values()]
        for v, value in zip(window, mismatch):
            progress(f"mismatch at {v:.3f} V: {value:+.3f}%")
        report("mismatch_pct", max(mismatch, key=abs))
        _, _, off_current = pump_off.result()
        report("cp_off_na", abs(off_current) * 1e9)

        overlap, lead_up, lead_dn = pulse.result()
        report("reset_pulse_ps", overlap * 1e12)
        if not lead_up > lead_dn + 150e-12:
            raise BenchError(f"UP is not the wider pulse with REF leading ({lead_up:.3g} s, {lead_dn:.3g} s)")
        report("lead_up_width_ps", lead_up * 1e12)

        offset, resolution = arbiter.result()
        progress(f"arbiter offset resolved to +-{resolution * 1e12:.2f} ps")
        report("bbpd_offset_ps", offset * 1e12)
        states, sample_delay, power = sampler.result()
        report("lockdet_ok_early", states["early"])
        report("lockdet_ok_late", states["late"])
        report("lockdet_ok_zero", min(states["zero"], states["again"]))
        report("lockdet_sample_ps", sample_delay * 1e12)
        report("power_uw", power * 1e6)

        bias_current, start_vdd = start.result()
        report("bias_ua", abs(bias_current) * 1e6)
        report("bias_start_vdd", start_vdd)
        report("vset_error_mv", max((f.result() for f in settle), key=abs) * 1e3)
        report("vset_leak_na", leak.result() * 1e9)


if __name__ == "__main__":
    run_main(main)
