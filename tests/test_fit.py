"""Model fit, its include and the model it drives"""

import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from kerfrac import ring
from kerfrac.bench import BenchError
from model import fit

ROOT = pathlib.Path(__file__).resolve().parents[1]
FILTER = """* loop filter
.subckt lf VCTRL VSS
R1         VCTRL   vc1     {6k*rscale}
C1         vc1     VSS     {30p*cscale}
C2         VCTRL   VSS     {1.5p*cscale}
Cw_vc1     vc1     VSS {cwire*cscale}
.ends lf
"""


def test_filter_values_take_the_spread():
    values = fit.filter_values(FILTER, 1.2, 0.8)
    print(values)
    assert values["r1"] == pytest.approx(7.2e3)
    assert values["c1"] == pytest.approx(24e-12)
    assert values["c2"] == pytest.approx(1.2e-12)


def test_filter_without_scaled_capacitor_fails():
    with pytest.raises(BenchError):
        fit.filter_values(FILTER.replace("{1.5p*cscale}", "1.5p"), 1.0, 1.0)
    with pytest.raises(BenchError):
        fit.filter_values("", 1.0, 1.0)


def test_range_table_of_the_logic():
    table = fit.range_table((ROOT / "rtl" / "range_table.sv").read_text())
    assert sorted(table) == list(range(16))
    assert all(len(row) == 9 for row in table.values())
    assert all(0 <= value <= 3 for row in table.values() for value in row)


def test_range_table_columns_run_from_n8():
    rows = "\n".join(f"4'd{band}: row = {{2'd3, 2'd0, 2'd0, 2'd0, 2'd0, 2'd0, 2'd0, 2'd2, 2'd1}};" for band in range(16))
    table = fit.range_table(rows)
    # The rightmost entry is N = 8, the leftmost N = 16
    assert fit.range_setting(table, 5, 8) == 1
    assert fit.range_setting(table, 5, 9.5) == 2
    assert fit.range_setting(table, 5, 16) == 3
    assert fit.range_setting(table, 5, 20) == 3


def test_garbled_range_table_fails():
    with pytest.raises(BenchError):
        fit.range_table("4'd0: row = {2'd1, 2'd1};")
    rows = "\n".join(f"4'd{band}: row = {{{', '.join(['2' + chr(39) + 'd0'] * 9)}}};" for band in range(15))
    with pytest.raises(BenchError):
        fit.range_table(rows)


def test_converter_fit_recovers_gain_and_bow():
    period = 1 / 3e9
    latency, gain, bow = 0.9e-9, 1.05, 3e-12
    delays = [latency + period * gain * code / 128 + bow * 4 * (code / 127) * (1 - code / 127) for code in fit.CODES]
    result = fit.converter_fit(delays, period)
    print(result)
    assert result["dtc_latency"] == pytest.approx(latency)
    assert result["dtc_gain"] == pytest.approx(gain, rel=1e-9)
    assert result["dtc_bow"] == pytest.approx(bow, rel=1e-6)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1e-9, 0.0])
def test_converter_fit_refuses_bad_delays(bad):
    with pytest.raises(BenchError):
        fit.converter_fit([1e-9, bad, 1.3e-9], 1 / 3e9)


def test_converter_fit_refuses_swapped_ends():
    period = 1 / 3e9
    with pytest.raises(BenchError):
        fit.converter_fit([0.9e-9 + period * 127 / 128, 0.9e-9 + period / 2, 0.9e-9], period)


def test_converter_ends():
    period = 1 / 3e9
    result = fit.converter_ends([0.88e-9, 0.88e-9 + 1.004 * period * 127 / 128], period)
    assert result["dtc_latency"] == pytest.approx(0.88e-9)
    assert result["dtc_gain"] == pytest.approx(1.004, rel=1e-9)
    for delays in ([0.88e-9 + period * 127 / 128, 0.88e-9], [float("nan"), 1.2e-9], [0.0, 1.2e-9]):
        with pytest.raises(BenchError):
            fit.converter_ends(delays, period)


def test_range_step_in_both_orders():
    assert fit.range_step(881.7e-12, 1060.4e-12, 0, 1) == pytest.approx(178.7e-12)
    assert fit.range_step(1060.4e-12, 881.7e-12, 1, 0) == pytest.approx(178.7e-12)
    assert fit.range_step(700e-12, 1080e-12, 1, 3) == pytest.approx(190e-12)
    for args in ((881.7e-12, 1060.4e-12, 1, 0), (881.7e-12, 881.7e-12, 0, 1), (881.7e-12, 1060.4e-12, 1, 1),
                 (float("nan"), 1060.4e-12, 0, 1)):
        with pytest.raises(BenchError):
            fit.range_step(*args)


def latency_table():
    rows = "\n".join(f"4'd{band}: row = {{2'd3, 2'd3, 2'd3, 2'd2, 2'd2, 2'd1, 2'd1, 2'd0, 2'd0}};" for band in range(16))
    return fit.range_table(rows)


def test_latency_at_moves_by_the_range_step():
    table = latency_table()
    values = {"dtc_latency": 500e-12, "dtc_range": 0, "dtc_range_step": 100e-12}
    assert fit.range_setting(table, 5, 8.5) == 0 and fit.range_setting(table, 5, 12.3) == 2
    assert fit.latency_at(values, table, 5, 8.5) == pytest.approx(500e-12)
    assert fit.latency_at(values, table, 5, 12.3) == pytest.approx(700e-12)
    assert fit.latency_at(values, table, 5, 16.0) == pytest.approx(800e-12)


def test_latency_at_interpolates_in_the_period():
    table = latency_table()
    values = {"dtc_latency": 500e-12, "dtc_range": 1, "dtc_range_step": 100e-12}
    # Points at 2, 3 and 4 GHz: 900 ps at RANGE 0 and 2 GHz is 1000 ps at RANGE 1
    values["latency_points"] = [(1 / 3e9, 1, 500e-12), (1 / 2e9, 0, 900e-12), (1 / 4e9, 3, 600e-12)]
    for ratio in (8.0, 12.0, 16.0):
        print(ratio, fit.range_setting(table, 5, ratio), fit.latency_at(values, table, 5, ratio))
    assert fit.latency_at(values, table, 5, 8.0) == pytest.approx(1000e-12 - 100e-12)
    assert fit.latency_at(values, table, 5, 12.0) == pytest.approx(500e-12 + 100e-12)
    assert fit.latency_at(values, table, 5, 16.0) == pytest.approx(400e-12 + 200e-12)

    # Halfway in period between 3 and 2 GHz, at RANGE 1 (N = 10 is 2.5 GHz, 0.4 ns)
    period = 1 / 2.5e9
    expected = 500e-12 + (1000e-12 - 500e-12) * (period - 1 / 3e9) / (1 / 2e9 - 1 / 3e9)
    assert fit.latency_at(values, table, 5, 10.0) == pytest.approx(expected)

    # Held flat beyond the outermost point
    assert fit.latency_at(values, table, 5, 7.0) == pytest.approx(1000e-12 - 100e-12)


def test_neighbour_range():
    assert [fit.neighbour_range(bits) for bits in range(4)] == [1, 2, 3, 2]


def test_include_writes_measured_timing_only_when_fitted():
    params = {key: 1.0 for key in fit.SCALARS}
    params["dtc_range"] = 1
    bands = {band: [1e9, 1e9, 0.0] for band in range(16)}
    text = fit.include_text(params, bands)
    assert "PLL_LOCK_SAMPLE" not in text and "PLL_DTC_RANGE_STEP" not in text
    params.update({"lock_sample": 114e-12, "dtc_range_step": 178e-12})
    text = fit.include_text(params, bands)
    assert "`define PLL_LOCK_SAMPLE 1.140000000e-10" in text
    assert "`define PLL_DTC_RANGE_STEP 1.780000000e-10" in text


def curves():
    levels = [0.2, 0.35, 0.5]
    out = {}
    for band, (low, high) in {10: (2.2e9, 3.4e9), 11: (2.5e9, 3.9e9)}.items():
        freqs = [low, math.sqrt(low * high), high]
        out[band] = {"coeffs": list(np.polyfit(levels, freqs, 2)[::-1]), "window": [0.2, 0.5], "freqs": freqs}
    return out


# Bands 7 and 8 run at 1.87 and 2.135 GHz with VCTRL at vdd/2, and 2.0 GHz (N.F = 8.0) lies
# between their geometric and arithmetic means. The nearer count picks band 7, the middle of
# the window in ln f band 8.
BAND_STEP = 2.135 / 1.87


def middle_of(band):
    return 1.87e9 * BAND_STEP ** (band - 7)


def table(band, bottom=0.85, top=1.2):
    middle = middle_of(band)
    return (bottom * middle, middle, top * middle)


def middle_of_window_rule(freqs, target):
    holding = [band for band in range(16) if freqs(band)[0] <= target <= freqs(band)[2]]
    return min(holding, key=lambda band: abs(math.log(target / freqs(band)[1])))


def test_pick_band_takes_the_nearer_count_at_nf_8():
    target = 8.0 * fit.FREF
    print(f"counts {256 * middle_of(7) / target:.2f} and {256 * middle_of(8) / target:.2f} at N.F = 8.0")
    assert middle_of_window_rule(table, target) == 8
    assert fit.pick_band(table, 8.0) == 7

    # Just above the arithmetic mean the upper band's count is the nearer one
    assert fit.pick_band(table, 8.02) == 8
    assert fit.pick_band(table, 7.99) == 7


def test_pick_band_counts_only_the_bands_it_visits():
    visited = []

    def freqs(band):
        visited.append(band)
        return table(band)

    assert fit.pick_band(freqs, 8.0) == 7
    print(f"bands asked for: {visited}")
    assert visited[0] == 8
    assert set(visited) == {4, 6, 7, 8}


def test_pick_band_counts_at_the_middle_of_the_window():
    # The window's ends do not move the choice, only the band's frequency at vdd/2
    assert fit.pick_band(lambda band: table(band, bottom=0.5, top=1.5), 8.0) == 7
    assert fit.pick_band(lambda band: table(band, bottom=0.9, top=1.1), 8.0) == 7


def test_pick_band_takes_a_target_on_either_edge_of_the_window():
    target = 8.0 * fit.FREF

    def edge(low, high):
        return lambda band: (low, middle_of(7), high) if band == 7 else table(band)

    assert fit.pick_band(edge(1.6e9, target), 8.0) == 7
    assert fit.pick_band(edge(target, 2.2e9), 8.0) == 7
    with pytest.raises(BenchError):
        fit.pick_band(edge(1.6e9, 0.9999 * target), 8.0)
    with pytest.raises(BenchError):
        fit.pick_band(edge(1.0001 * target, 2.2e9), 8.0)


def test_pick_band_at_the_top_of_the_range():
    # 4.0 GHz: band 12 counts 232.2, band 13 265.1, so band 13 is nearer
    assert fit.pick_band(table, 16.0) == 13
    assert fit.pick_band(table, 16.0) == ring.band_search([256 * middle_of(band) / 4.0e9 for band in range(16)])


def test_vctrl_for_solves_the_band_curve():
    curve = curves()[11]
    vctrl = fit.vctrl_for(curve, 3.0e9)
    c0, c1, c2 = curve["coeffs"]
    assert c0 + c1 * vctrl + c2 * vctrl ** 2 == pytest.approx(3.0e9)
    assert 0.2 < vctrl < 0.5
    with pytest.raises(BenchError):
        fit.vctrl_for(curve, 5e9)


def params():
    return {"vdd": 0.7, "icp_unit": 2.5e-6, "mismatch": 0.0, "t_reset": 32e-12, "r1": 6e3, "c1": 30e-12,
            "c2": 1.5e-12, "dtc_latency": 0.9e-9, "dtc_gain": 1.0, "dtc_bow": 0.0, "dtc_range": 0,
            "bbpd_offset": 0.0}


def test_include_refuses_nan_and_short_inl():
    bands = fit.all_bands(curves())
    values = params()
    values["r1"] = float("nan")
    with pytest.raises(BenchError):
        fit.include_text(values, bands)
    with pytest.raises(BenchError):
        fit.include_text(params(), bands, inl=[0.0] * 127)
    with pytest.raises(KeyError):
        fit.include_text({k: v for k, v in params().items() if k != "c2"}, bands)


def test_all_bands_fills_every_band_in_order():
    table = fit.all_bands(curves())
    assert sorted(table) == list(range(16))
    mids = [table[band][0] + table[band][1] * 0.35 + table[band][2] * 0.35 ** 2 for band in range(16)]
    assert all(b > a for a, b in zip(mids, mids[1:]))
    assert mids[10] == pytest.approx(curves()[10]["freqs"][1], rel=1e-9)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_model_runs_at_the_fitted_band(tmp_path):
    # A fitted band 11 with a known curve: the model must lock where the curve says
    result = {"params": params(), "bands": fit.all_bands(curves())}
    (tmp_path / "pll_model_fit.svh").write_text(fit.include_text(result["params"], result["bands"]))
    binary = tmp_path / "tb.vvp"
    sources = [ROOT / "model/pll_model.sv", ROOT / "rtl/dsm.sv", ROOT / "rtl/scaler.sv", ROOT / "benches/model/tb_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-DPLL_MODEL_FIT", f"-I{tmp_path}", "-DTB_N=12", "-DTB_F=2592",
                    "-o", str(binary), *map(str, sources)], check=True)
    target = (12 + 2592 / 8192) * 250e6
    expected = fit.vctrl_for(curves()[11], target)
    done = subprocess.run(["vvp", "-n", str(binary), "+band=11", "+icp=3", "+range=0", "+stop=1.5e-6",
                           f"+pll_vctrl={expected + 0.01:.4f}", f"+pll_trace={tmp_path / 'trace'}"],
                          capture_output=True, text=True, check=True)
    print(done.stdout)
    assert " 0 assertion failures" in done.stdout
    rows = np.loadtxt(tmp_path / "trace")
    print(f"VCTRL {rows[-1, 1]:.5f} V, expected {expected:.5f} V")
    assert rows[-1, 1] == pytest.approx(expected, abs=2e-3)
    assert np.max(np.abs(rows[-32:, 2])) < 5e-12


class FakeSetup:
    vdd = 0.7


def fake_vco(law):
    class Sweep:
        runs = []

        def __init__(self, setup, step):
            assert step == fit.CURVE_STEP
            self.cpu = 0.0

        def staircase(self, band, levels, guesses, name):
            Sweep.runs.append(band)
            return [law(band, level) for level in levels]

    return type("vco", (), {"Sweep": Sweep})


def test_band_walk_fits_exactly_the_picked_bands(monkeypatch):
    def law(band, v):
        return 4.62e9 * (1 + 1.667 * (v - 0.2)) / (1 + (15 - band) * 0.23)

    vco = fake_vco(law)
    monkeypatch.setattr(fit, "block", lambda name: vco)
    curves, band = fit.band_curves(FakeSetup(), 12.0)

    def freqs(b):
        return [law(b, v) for v in (0.2, 0.35, 0.5)]

    picked = {fit.pick_band(freqs, f / fit.FREF) for f in np.linspace(2.0e9, 4.0e9, 401)}
    print(sorted(curves), sorted(picked), vco.Sweep.runs)
    assert picked == set(curves)
    assert band == fit.pick_band(freqs, 12.0)
    assert len(vco.Sweep.runs) == len(set(vco.Sweep.runs))


def test_band_walk_ends_on_the_logic_band_at_nf_8(monkeypatch):
    # The bands of the pick_band tests, with VCTRL at 0.35 V in the middle of the window
    def law(band, v):
        return middle_of(band) * (1 + 2 * (v - 0.35))

    vco = fake_vco(law)
    monkeypatch.setattr(fit, "block", lambda name: vco)
    curves, band = fit.band_curves(FakeSetup(), 8.0)
    print(sorted(curves), vco.Sweep.runs)
    assert band == 7 and min(curves) == 7
    assert middle_of_window_rule(lambda b: [law(b, v) for v in (0.2, 0.35, 0.5)], 2.0e9) == 8

    # Bands counted at N.F = 8.0 and 16.0 but picked for neither end are run, not fitted
    assert max(curves) == 13
    assert set(vco.Sweep.runs) - set(curves) == {4, 6, 14}


def test_band_walk_spur_target_only(monkeypatch):
    def law(band, v):
        return middle_of(band) * (1 + 2 * (v - 0.35))

    vco = fake_vco(law)
    monkeypatch.setattr(fit, "block", lambda name: vco)
    ratio = fit.ratio(12, 2592)
    curves, band = fit.band_curves(FakeSetup(), ratio, ratio * fit.FREF, ratio * fit.FREF)
    print(f"band {band}, fitted {sorted(curves)}, runs {vco.Sweep.runs}")
    assert sorted(curves) == [band]
    assert band == ring.band_search([256 * middle_of(b) / (ratio * fit.FREF) for b in range(16)])


def test_band_walk_fails_when_the_bands_cannot_reach(monkeypatch):
    def law(band, v):
        return 1.0e9 * (1 + 0.5 * (v - 0.2)) * 1.05 ** band

    monkeypatch.setattr(fit, "block", lambda name: fake_vco(law))
    with pytest.raises(BenchError):
        fit.band_curves(FakeSetup(), 12.0)


def test_band_walk_refuses_a_falling_band(monkeypatch):
    def law(band, v):
        return 4.62e9 * (1 - 0.5 * (v - 0.2)) / (1 + (15 - band) * 0.23)

    monkeypatch.setattr(fit, "block", lambda name: fake_vco(law))
    with pytest.raises(BenchError):
        fit.band_curves(FakeSetup(), 12.0)


def test_converter_table_recovers_inl():
    period = 1 / 3e9
    lsb = period / 128
    codes = np.arange(128)
    bump = 0.4 * np.sin(2 * np.pi * codes / 127)
    delays = 0.9e-9 + 1.03 * codes * lsb + bump * lsb
    result = fit.converter_table(delays, period)
    assert result["dtc_gain"] == pytest.approx(1.03, rel=1e-6)
    assert np.allclose(result["inl"], bump, atol=1e-6)
    assert result["dtc_bow"] == 0.0
    with pytest.raises(BenchError):
        fit.converter_table(delays[:127], period)
    delays[5] = float("nan")
    with pytest.raises(BenchError):
        fit.converter_table(delays, period)


def test_include_carries_the_inl_table():
    inl = [0.01 * code for code in range(128)]
    text = fit.include_text(params(), fit.all_bands(curves()), inl)
    assert "dtc_inl[127] = 1.270000e+00;" in text
    assert "`define PLL_DTC_RANGE 0" in text


SOURCES = [ROOT / "model/pll_model.sv", ROOT / "rtl/dsm.sv", ROOT / "rtl/scaler.sv", ROOT / "benches/model/tb_model.sv"]


def icarus(tmp_path, n=12, f=2592):
    binary = tmp_path / f"tb_{n}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DTB_N={n}", f"-DTB_F={f}", "-o", str(binary), *map(str, SOURCES)],
                   check=True)
    return ["vvp", "-n", str(binary)]


def run(command, tmp_path, name, *plusargs):
    trace = tmp_path / f"{name}.trace"
    done = subprocess.run([*command, *plusargs, f"+pll_trace={trace}"], capture_output=True, text=True,
                          check=True, cwd=tmp_path)
    print(done.stdout)
    return done.stdout, (np.loadtxt(trace) if trace.stat().st_size else None)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_modulus_below_8_is_flagged(tmp_path):
    out, _ = run(icarus(tmp_path, n=5, f=0), tmp_path, "low", "+band=11", "+stop=0.1e-6")
    assert "MOD 5 outside 8 to 31" in out
    assert re.search(r" [1-9][0-9]* assertion failures", out)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_band_too_slow_rails_vctrl_inside_the_supply(tmp_path):
    # Band 0 cannot reach 3.08 GHz, so the pump drives VCTRL into its rail and stops there
    out, rows = run(icarus(tmp_path), tmp_path, "rail", "+band=0", "+icp=15", "+stop=2e-6")
    assert " 0 assertion failures" in out
    print(f"VCTRL {rows[-1, 1]:.4f} V at the end")
    assert 0.65 < rows[-1, 1] <= 0.7


@pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("verilator") is None,
                    reason="iverilog or verilator not installed")
def test_icarus_and_verilator_agree(tmp_path):
    build = tmp_path / "verilator"
    subprocess.run(["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-DTB_N=12", "-DTB_F=2592",
                    "--top-module", "tb_model", "-Mdir", str(build), "-o", "tbv", *map(str, SOURCES)],
                   check=True, capture_output=True)
    arguments = ("+band=11", "+icp=3", "+stop=0.5e-6", "+pll_vctrl=0.38")
    _, first = run(icarus(tmp_path), tmp_path, "icarus", *arguments)
    _, second = run([str(build / "tbv")], tmp_path, "verilator", *arguments)
    assert first.shape == second.shape
    assert np.allclose(first, second, rtol=1e-9, atol=1e-15)


def test_block_benches_load_once():
    fit.load_blocks()
    for name in fit.BLOCKS:
        assert fit.block(name) is fit.block(name)
    assert hasattr(fit.block("vco"), "Sweep")
    assert hasattr(fit.block("pfdcp"), "pump_current")
    assert hasattr(fit.block("dtc"), "transfer")



def test_gain_word_of_the_span():
    assert fit.gain_word(1.0) == 2048
    assert fit.gain_word(1.0047) == round(2048 / 1.0047) == 2038
    assert fit.gain_word(0.98) == 2090
    for bad in (0.0, -1.0, float("nan"), float("inf")):
        with pytest.raises(BenchError):
            fit.gain_word(bad)


def test_ratio_and_window_known_answers():
    print(f"12 + 2592/8192 = {fit.ratio(12, 2592)}, window at 0.7 V: {fit.window(0.7)}")
    assert fit.ratio(12, 2592) == pytest.approx(12.31640625, abs=1e-12)
    assert fit.ratio(8, 0) == 8
    assert fit.window(0.7) == pytest.approx((0.2, 0.5), abs=1e-12)
    assert fit.window(0.665) == pytest.approx((0.2, 0.465), abs=1e-12)


def test_vctrl_for_takes_the_root_nearer_the_middle():
    # f - 3 GHz = 1 GHz/V^2 (v - 0.22)(v - 0.40): both roots lie in the 0.2 to 0.5 V window
    curve = {"coeffs": (3.088e9, -0.62e9, 1e9), "window": (0.2, 0.5)}
    print(f"VCTRL for 3 GHz on a curve with two roots: {fit.vctrl_for(curve, 3e9):.4f} V")
    assert fit.vctrl_for(curve, 3e9) == pytest.approx(0.40, abs=1e-6)
    curve = {"coeffs": (3.088e9, -0.62e9, 1e9), "window": (0.25, 0.5)}
    assert fit.vctrl_for(curve, 3e9) == pytest.approx(0.40, abs=1e-6)
    curve = {"coeffs": (3.088e9, -0.62e9, 1e9), "window": (0.1, 0.38)}
    assert fit.vctrl_for(curve, 3e9) == pytest.approx(0.22, abs=1e-6)


def test_all_bands_keeps_each_fitted_band_and_scales_from_the_nearest():
    fitted = curves()
    table = fit.all_bands(fitted)
    step = fitted[11]["freqs"][1] / fitted[10]["freqs"][1]
    assert table[10] == pytest.approx(fitted[10]["coeffs"], rel=1e-12)
    assert table[11] == pytest.approx(fitted[11]["coeffs"], rel=1e-12)
    assert table[13] == pytest.approx([c * step ** 2 for c in fitted[11]["coeffs"]], rel=1e-12)
    assert table[8] == pytest.approx([c / step ** 2 for c in fitted[10]["coeffs"]], rel=1e-12)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
@pytest.mark.parametrize("span", [1.02, 0.98])
def test_logic_lms_trims_gain_to_the_span(tmp_path, span):
    # The logic's LMS around the model must take GAIN from 2048 towards 2048 / span, either way
    values = params()
    values.update({"dtc_gain": span, "lock_sample": 90e-12, "dtc_range_step": 190e-12})
    (tmp_path / "pll_model_fit.svh").write_text(fit.include_text(values, fit.all_bands(curves())))
    binary = tmp_path / "tb.vvp"
    sources = [ROOT / "model/pll_model.sv", ROOT / "rtl/dsm.sv", ROOT / "rtl/scaler.sv", ROOT / "rtl/lms.sv",
               ROOT / "benches/model/tb_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-DPLL_MODEL_FIT", f"-I{tmp_path}", "-DTB_N=12", "-DTB_F=2592",
                    "-DTB_LMS", "-o", str(binary), *map(str, sources)], check=True)
    vctrl = fit.vctrl_for(curves()[11], (12 + 2592 / 8192) * 250e6)
    done = subprocess.run(["vvp", "-n", str(binary), "+band=11", "+icp=3", "+range=0", "+stop=4e-6",
                           f"+pll_vctrl={vctrl:.4f}", "+lms_at=1e-6", f"+pll_trace={tmp_path / 'trace'}",
                           f"+gain_log={tmp_path / 'gain'}"], capture_output=True, text=True, check=True)
    assert " 0 assertion failures" in done.stdout
    gains = np.loadtxt(tmp_path / "gain")
    before = gains[gains[:, 0] < 1e-6, 1]
    after = gains[gains[:, 0] > 3e-6, 1]
    target = 2048 / span
    print(f"span {span}: GAIN {after.min():.0f} to {after.max():.0f} at the end, {target:.0f} expected")
    assert np.all(before == 2048)
    assert abs(np.mean(after) - target) < 8
