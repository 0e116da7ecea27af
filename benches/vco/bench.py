#!/usr/bin/env python3
"""Oscillator band bench"""

import argparse
import sys
import pathlib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kerfrac.bench import BenchError, Setup, progress, report, run_main  # noqa: E402

LEAVES = ["vco_stage", "vco_tap", "d2s"]
PARENTS = ["vco"]
SETTLE = 2
STOP = 2.5e-9
STEP = 1.0e-12


ENABLE_DRIVER = """* enable through two inverters
Ven en_src 0 {enable}
Nen_drive1_p en_mid en_src vdd vdd pmos_lvt l=20n nfin=2
Nen_drive1_n en_mid en_src 0 0 nmos_lvt l=20n nfin=2
Nen_drive2_p en en_mid vdd vdd pmos_lvt l=20n nfin=2
Nen_drive2_n en en_mid 0 0 nmos_lvt l=20n nfin=2
"""

# The operating point of the stopped ring does not converge at ff, because the NAND stacks and
# tail switches leave nodes held by leakage alone. Every transient starts from a stated state instead.
STOPPED = ("pwl(0 0 50p 0 70p {vdd})", """* stopped state as the initial condition
.ic v(xvco.di_run)=0 v(xvco.di_stop)={vdd} v(en)=0 v(en_mid)={vdd}
+ v(xvco.ring1p)={vdd} v(xvco.ring1n)={vdd} v(xvco.ring2p)={vdd} v(xvco.ring2n)={vdd}
+ v(xvco.ring3p)={vdd} v(xvco.ring3n)={vdd} v(xvco.ring4p)={vdd} v(xvco.ring4n)={vdd}
""")


def load_lines():
    """Deck lines for the oscillator, its input drivers and its loads."""
    return """
* oscillator
Xvco vctrl en band3 band2 band1 band0 outp outn divck phck phckb vdd_vco 0 vco

* band bits through a gate's output resistance
Rband3 band3 band3_src 2k
Rband2 band2 band2_src 2k
Rband1 band1 band1_src 2k
Rband0 band0 band0_src 2k

* divider clock stand-in, 4 gates of 2 fins
Ndiv_load1_p div_load1 divck vdd vdd pmos_lvt l=20n nfin=2
Ndiv_load1_n div_load1 divck 0 0 nmos_lvt l=20n nfin=2
Ndiv_load2_p div_load2 divck vdd vdd pmos_lvt l=20n nfin=2
Ndiv_load2_n div_load2 divck 0 0 nmos_lvt l=20n nfin=2

* phase flop stand-ins, 4 gates of 2 fins on each
Nph_load1_p ph_load1 phck vdd vdd pmos_lvt l=20n nfin=2
Nph_load1_n ph_load1 phck 0 0 nmos_lvt l=20n nfin=2
Nph_load2_p ph_load2 phck vdd vdd pmos_lvt l=20n nfin=2
Nph_load2_n ph_load2 phck 0 0 nmos_lvt l=20n nfin=2
Nphb_load1_p phb_load1 phckb vdd vdd pmos_lvt l=20n nfin=2
Nphb_load1_n phb_load1 phckb 0 0 nmos_lvt l=20n nfin=2
Nphb_load2_p phb_load2 phckb vdd vdd pmos_lvt l=20n nfin=2
Nphb_load2_n phb_load2 phckb 0 0 nmos_lvt l=20n nfin=2

* output buffer on the spine
Xd2s outp outn clkout vdd_d2s 0 d2s
Cspine clkout 0 {25f*cscale}

* supplies
Vvco vdd_vco 0 {vdd}
Vd2s vdd_d2s 0 {vdd}
Vdd vdd 0 {vdd}
"""


def deck(setup, band, vctrl, stop=STOP, name="point", start=STOPPED):
    """Transient deck of one band and control voltage from a start state."""
    enable, initial = start
    bits = "".join(f"Vband{k} band{k}_src 0 {setup.vdd if (band >> k) & 1 else 0}\n" for k in range(4))
    return (f"* oscillator band {band} at {vctrl} V\n" + setup.preamble(parents=PARENTS) + load_lines() + bits
            + ENABLE_DRIVER.replace("{enable}", enable) + initial
            + f"Vctrl vctrl 0 {vctrl}\n" + f"""
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP} {stop} 0 {STEP} uic
wrdata {name}.txt v(divck) v(phck) v(phckb) v(clkout) i(vvco) i(vd2s) v(xvco.ring1p) v(xvco.ring1n)
.endc
.end
""")


def rising_edges(time, wave, level):
    """Interpolated times of upward crossings of level."""
    above = wave >= level
    index = np.where(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def frequency(time, wave, level, settle=SETTLE):
    """Mean frequency from the rising edges left after the first few periods."""
    edges = rising_edges(time, wave, level)
    edges = edges[edges > 0.1e-9][settle:]
    if len(edges) < 3:
        raise BenchError(f"only {len(edges)} rising edges after start-up")
    return (len(edges) - 1) / (edges[-1] - edges[0]), edges


def simulate(setup, band, vctrl, stop=STOP, name="point", start=STOPPED):
    """Run one point and return its waveform columns."""
    setup.run(name, deck(setup, band, vctrl, stop, name, start))
    path = setup.folder / f"{name}.txt"
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 9 or data[-1, 0] < 0.99 * stop:
        raise BenchError(f"{name}: truncated waveform in {path}")
    return data


def measure(setup, band, vctrl):
    """Oscillator frequency in Hz at one band and control voltage."""
    name = f"band{band}_{vctrl:.3f}"
    # lower bands run slower, so give them more time from the start
    data = simulate(setup, band, vctrl, stop=STOP + 0.15e-9 * (15 - band), name=name)
    edges = rising_edges(data[:, 0], data[:, 1], setup.vdd / 2)
    edges = edges[edges > 0.1e-9]

    # rerun slow points long enough for three periods after start-up
    if len(edges) < SETTLE + 4:
        if len(edges) < 2:
            raise BenchError(f"{name}: no oscillation")
        period = edges[-1] - edges[-2]
        data = simulate(setup, band, vctrl, stop=edges[0] + (SETTLE + 4) * period, name=name)

    value, _ = frequency(data[:, 0], data[:, 1], setup.vdd / 2)
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    setup = Setup(LEAVES, corner=args.corner, folder=args.dir)
    low, high = 0.2, round(setup.vdd - 0.2, 4)

    # sweep every band at both ends of the window
    table = []
    for band in range(16):
        f_low = measure(setup, band, low)
        f_high = measure(setup, band, high)
        table.append((f_low, f_high))
        progress(f"band {band:2d}: {f_low / 1e9:.3f} GHz at {low} V, {f_high / 1e9:.3f} GHz at {high} V, "
                 f"span {100 * (f_high / f_low - 1):.1f}%")

    # overlap in percent of the lower band's top frequency
    overlaps = [100 * (table[k][1] - table[k + 1][0]) / table[k][1] for k in range(15)]
    spans = [100 * (f_high / f_low - 1) for f_low, f_high in table]
    f_top = measure(setup, 15, setup.vdd)

    report("f_low_ghz", table[0][0] / 1e9)
    report("f_high_ghz", table[15][1] / 1e9)
    report("overlap_pct", min(overlaps))
    report("span_min_pct", min(spans))
    report("f_top_ghz", f_top / 1e9)


if __name__ == "__main__":
    run_main(main)
