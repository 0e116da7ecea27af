"""Bench plumbing tests"""

import math
import os
import pathlib
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from kerfrac import bench
from kerfrac.bench import BenchError
from kerfrac.xspice import SynthesisError

# A clean log, and lines that mark a failed run
CLEAN_LOG = """
Note: No compatibility mode selected!


Circuit: failed measure

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
in                                           0
out                                          0
v1#branch                                    0


No. of Data Rows : 2032

good                =  1.481093e-02

Total analysis time (seconds) = 0.0422478
"""

GMIN_WARNINGS = """
Warning: singular matrix:  check node xvco.ring1p

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Supplies reduced to  23.5783% Supplies reduced to  47.1566%
Note: Transient op finished successfully
"""

FAILURES = {
    "meas_error": "Error: measure  late  find(AT) : out of interval\n",
    "meas_failed": " .meas tran late find v(out) at=5n failed!\n",
    "control_meas_failed": " meas tran late2 find v(out) at=5n failed!\n",
    "timestep": "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"x1\"\n",
    "aborted": "tran simulation(s) aborted\n",
    "interrupted": "    Simulation interrupted due to error!\n",
    "include": "Error: Could not find include file /nonexistent/file.sp\n",
    "fatal": "ERROR: fatal error in ngspice, exit(1)\n",
    "subckt": "Error: unknown subckt: x1 in 0 nosub\n",
    "model": "Error on line 3 or its substitute:\n  m1 in in 0 0 nomodel\ncould not find a valid modelname\n",
    "vector": "Error: no such vector nope\n  in term: v(nope)\n",
    "checkvalid": "Warning from checkvalid: vector nope is not available or has zero length.\n",
    "no_run": "       or no \".plot\", \".print\", or \".fourier\" lines in batch mode;\nno simulations run!\n",
    "input_file": "ngspice: unable to open input file deck.sp\n",
    "cosim": "Mismatched XSPICE port count for d_cosim\n",
}


# Logs

def test_clean_log_passes():
    bench.check_log(CLEAN_LOG, "clean")
    bench.check_log(CLEAN_LOG + GMIN_WARNINGS, "gmin")


@pytest.mark.parametrize("case", sorted(FAILURES))
def test_failure_in_log_raises(case):
    # Put the failure in the middle of an otherwise clean log
    half = len(CLEAN_LOG) // 2
    cut = CLEAN_LOG.index("\n", half) + 1
    text = CLEAN_LOG[:cut] + FAILURES[case] + CLEAN_LOG[cut:]
    with pytest.raises(BenchError) as raised:
        bench.check_log(text, "deck")

    # The message quotes the failing line itself
    message = str(raised.value)
    assert message.startswith("deck: ")
    assert message[len("deck: "):] in [line.strip() for line in FAILURES[case].splitlines()]


def test_exit_code_raises_with_clean_log():
    with pytest.raises(BenchError, match="exited with 3"):
        bench.check_log(CLEAN_LOG, "deck", 3)
    with pytest.raises(BenchError, match="exited with -9"):
        bench.check_log(CLEAN_LOG, "deck", -9)


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_log_raises(text):
    with pytest.raises(BenchError, match="empty"):
        bench.check_log(text, "deck")


# Figures

@pytest.mark.parametrize("value, printed", [
    (1234.5678, "1234.57"),
    (-0.000123456789, "-0.000123457"),
    (3, "3"),
    (0, "0"),
    (np.float64(2.5e-12), "2.5e-12"),
    (np.int64(819), "819"),
    (True, "1"),
    (-7.0, "-7"),
])
def test_report_prints_six_digits(capsys, value, printed):
    bench.report("figure", value)
    assert capsys.readouterr().out == f"figure = {printed}\n"


@pytest.mark.parametrize("value", [
    None, math.nan, math.inf, -math.inf, np.nan, np.float64("inf"), np.float32("-inf"),
    "1.0", b"1", [1.0], (1.0,), np.array([1.0]), complex(1.0, 0.0), object(),
])
def test_report_refuses_anything_but_a_finite_number(capsys, value):
    with pytest.raises(BenchError, match="^figure: "):
        bench.report("figure", value)
    assert capsys.readouterr().out == ""


def test_progress_goes_to_stderr(capsys):
    bench.progress("run 3 of 5")
    captured = capsys.readouterr()
    assert (captured.out, captured.err) == ("", "# run 3 of 5\n")


# Main wrapper

@pytest.mark.parametrize("error", [
    BenchError("run failed"), ValueError("run failed"), SynthesisError("run failed"), OSError("run failed"),
])
def test_run_main_ends_with_error_line_and_code_1(capsys, error):
    def main():
        raise error

    with pytest.raises(SystemExit) as ended:
        bench.run_main(main)
    assert ended.value.code == 1
    assert capsys.readouterr().err == "error: run failed\n"


@pytest.mark.parametrize("code", [1, 2])
def test_run_main_fails_on_returned_code(capsys, code):
    with pytest.raises(SystemExit) as ended:
        bench.run_main(lambda: code)
    assert ended.value.code == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("code", [None, 0])
def test_run_main_passes_a_clean_main(capsys, code):
    bench.run_main(lambda: code)
    assert capsys.readouterr().err == ""


def test_run_main_lets_other_faults_through():
    def main():
        raise KeyError("figure")

    with pytest.raises(KeyError):
        bench.run_main(main)


# Corners and setup

@pytest.mark.parametrize("corner, model, vdd, temp, scale", [
    ("tt", "7nm_TT.pm", 0.700, 25, 1.0),
    ("ss", "7nm_SS.pm", 0.665, 125, 1.2),
    ("ff", "7nm_FF.pm", 0.735, -40, 0.8),
])
def test_setup_by_hand_writes_corner_header(tmp_path, monkeypatch, corner, model, vdd, temp, scale):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    setup = bench.Setup((), corner=corner, folder=tmp_path / corner)
    assert (setup.vdd, setup.temp, setup.rscale, setup.cscale) == (vdd, temp, scale, scale)
    assert not setup.under_signoff
    header = setup.header.read_text().splitlines()
    assert header[1] == f".include /pdk/asap7/models/ngspice/{model}"
    assert f".temp {temp}" in header
    assert f".param vdd={vdd}" in header
    assert f".param rscale={scale}" in header
    assert f".param cscale={scale}" in header
    init = (tmp_path / corner / "spice" / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    assert os.environ["SPICE_USERINIT_DIR"] == str(tmp_path / corner / "spice")


def test_setup_netlist_holds_each_leaf_once(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    leaves = tmp_path / "analog"
    leaves.mkdir()
    (leaves / "one.sp").write_text(".subckt one a\n.ends")
    (leaves / "two.sp").write_text(".subckt two a\n.ends")
    monkeypatch.setattr(bench, "ANALOG", leaves)
    setup = bench.Setup(["one", "two"], folder=tmp_path / "run")
    assert setup.netlist.read_text() == ".subckt one a\n.ends\n.subckt two a\n.ends\n"
    preamble = setup.preamble(["one"]).splitlines()
    assert preamble == [f".include {setup.header}", ".param cwire=0.15f", f".include {setup.netlist}",
                        f".include {leaves / 'one.sp'}"]


def test_setup_refuses_unknown_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError, match="nokit"):
        bench.Setup((), corner="nokit", folder=tmp_path)


SIGNOFF_ENV = {
    "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
    "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.15", "SIGNOFF_SEED": "7",
}


def signoff_env(monkeypatch, tmp_path, **changes):
    values = dict(SIGNOFF_ENV, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                  SIGNOFF_NETLIST=str(tmp_path / "n.spice"))
    values.update(changes)
    for key, value in values.items():
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, value)


def test_setup_under_signoff_reads_environment(tmp_path, monkeypatch):
    signoff_env(monkeypatch, tmp_path)
    setup = bench.Setup(["one"])
    assert setup.under_signoff
    assert (setup.corner, setup.vdd, setup.temp, setup.rscale, setup.cscale, setup.seed) == \
        ("ss", 0.665, 125.0, 1.2, 1.15, "7")
    assert setup.folder == tmp_path
    assert setup.header == tmp_path / "h.spice"
    assert not setup.header.exists()


@pytest.mark.parametrize("changes", [{"SIGNOFF_VDD": None}, {"SIGNOFF_DIR": None}, {"SIGNOFF_TEMP": "hot"}])
def test_setup_under_signoff_refuses_missing_or_garbled_values(tmp_path, monkeypatch, changes):
    signoff_env(monkeypatch, tmp_path, **changes)
    with pytest.raises(BenchError):
        bench.Setup(["one"])


# Runs, with a stand-in for ngspice that follows "* fake" lines in the deck

FAKE_NGSPICE = """\
    import pathlib
    import sys

    code = 0
    for line in pathlib.Path(sys.argv[2]).read_text().splitlines():
        word = line.split()
        if word[:2] == ["*", "print"]:
            print(line.split(" ", 2)[2])
        elif word[:2] == ["*", "write"]:
            pathlib.Path(word[2]).write_text("time v(a)\\n0 0\\n1e-9 1\\n")
        elif word[:2] == ["*", "exit"]:
            code = int(word[2])
    sys.exit(code)
"""


@pytest.fixture
def setup(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!{sys.executable}\n" + textwrap.dedent(FAKE_NGSPICE))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    signoff_env(monkeypatch, tmp_path / "run")
    (tmp_path / "run").mkdir()
    return bench.Setup(())


def deck(*lines):
    return "title\n" + "\n".join(lines) + "\n.end\n"


def test_run_returns_log_and_cpu(setup):
    text = setup.run("good", deck("* print Circuit: good", "* write out.txt"), outputs=["out.txt"])
    assert text == "Circuit: good\n"
    assert (setup.folder / "good.sp").read_text().startswith("title\n")
    assert (setup.folder / "good.log").read_text() == text
    assert (setup.folder / "out.txt").is_file()
    assert setup.cpu["good"] >= 0.0


def test_run_deletes_old_output_before_a_failing_run(setup):
    old = setup.folder / "out.txt"
    old.write_text("time v(a)\n0 0\n1e-9 1\n")
    with pytest.raises(BenchError, match="out of interval"):
        setup.run("bad", deck("* print Error: measure  late  find(AT) : out of interval", "* write out.txt"),
                  outputs=["out.txt"])
    old.write_text("time v(a)\n0 0\n1e-9 1\n")
    with pytest.raises(BenchError, match="exited with 1"):
        setup.run("bad", deck("* print Circuit: bad", "* exit 1"), outputs=["out.txt"])
    assert not old.exists()


def test_run_refuses_a_named_output_it_did_not_write(setup):
    (setup.folder / "out.txt").write_text("old")
    with pytest.raises(BenchError, match="wrote no out.txt"):
        setup.run("quiet", deck("* print Circuit: quiet"), outputs=["out.txt"])
    assert not (setup.folder / "out.txt").exists()


def test_run_deletes_wrdata_files_it_was_not_told_about(setup):
    (setup.folder / "wave.txt").write_text("old")
    setup.run("plain", deck("* print Circuit: plain", ".control", "wrdata wave.txt v(a)", ".endc"))
    assert not (setup.folder / "wave.txt").exists()


def test_run_refuses_empty_log(setup):
    with pytest.raises(BenchError, match="empty"):
        setup.run("silent", deck())


# Bench loader

def test_load_bench_gives_the_block_bench_module():
    from kerfrac.bench import load_bench
    module = load_bench("vco")
    assert callable(module.simulate)


def test_load_bench_refuses_an_unknown_bench():
    from kerfrac.bench import BenchError, load_bench
    with pytest.raises(BenchError):
        load_bench("nokit_bench")


# Rows judged at a corner, from the limits file
def test_judged_at_reads_corner_lists():
    assert bench.judged_at("power", "tt")
    assert not bench.judged_at("power", "ss")
    assert not bench.judged_at("power", "ff")
    assert bench.judged_at("dtc_inl", "ss")
    assert not bench.judged_at("dtc_inl", "tt")


def test_judged_at_holds_rows_without_a_list_everywhere():
    for corner in ("tt", "ss", "ff", "ss_cold", "ff_rc_high"):
        assert bench.judged_at("lock", corner)
        assert bench.judged_at("dtc_gain", corner)


def test_judged_at_refuses_bad_input(tmp_path):
    with pytest.raises(BenchError):
        bench.judged_at("no_such_row", "tt")
    with pytest.raises(BenchError):
        bench.judged_at("power", "tt", tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 'power'\n")
    with pytest.raises(BenchError):
        bench.judged_at("power", "tt", garbled)
    twice = tmp_path / "twice.toml"
    twice.write_text("[[spec]]\nname = 'power'\n[[spec]]\nname = 'power'\n")
    with pytest.raises(BenchError):
        bench.judged_at("power", "tt", twice)
    loose = tmp_path / "loose.toml"
    loose.write_text("[[spec]]\nname = 'power'\ncorners = 'tt'\n")
    with pytest.raises(BenchError):
        bench.judged_at("power", "tt", loose)


def test_crossing_corners_are_known_by_hand(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    setup = bench.Setup(["bias"], corner="ff_hot", folder=tmp_path / "run")
    assert (setup.vdd, setup.temp) == (0.665, 125)
    assert "7nm_FF.pm" in setup.header.read_text()
    with pytest.raises(BenchError):
        bench.Setup(["bias"], corner="nokit", folder=tmp_path / "other")


# Packages imported ahead of the first simulation
def test_require_packages_passes_with_requirements_installed():
    bench.require_packages()


def test_require_packages_names_the_missing_package(monkeypatch):
    monkeypatch.setitem(sys.modules, "scipy.signal", None)
    with pytest.raises(BenchError, match="package scipy is missing"):
        bench.require_packages()


def test_setup_stops_before_writing_when_a_package_is_missing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setitem(sys.modules, "scipy.optimize", None)
    folder = tmp_path / "run"
    with pytest.raises(BenchError, match="package scipy is missing"):
        bench.Setup(["cp"], corner="tt", folder=folder)
    assert not folder.exists()


def test_run_folder_stops_when_a_package_is_missing(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["bench", "--dir", "somewhere"])
    monkeypatch.setitem(sys.modules, "numpy", None)
    with pytest.raises(SystemExit) as stop:
        bench.run_folder("bench")
    assert stop.value.code == 1
    assert "package numpy is missing" in capsys.readouterr().err


def test_bench_without_scipy_fails_in_seconds(tmp_path):
    # A scipy that cannot be imported, placed ahead of the installed one
    fake = tmp_path / "fake" / "scipy"
    fake.mkdir(parents=True)
    (fake / "__init__.py").write_text("raise ImportError(\"No module named 'scipy'\")\n")
    root = pathlib.Path(bench.ROOT)
    env = dict(os.environ, PYTHONPATH=f"{fake.parent}{os.pathsep}{root}")
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_CORNER", None)
    folder = tmp_path / "run"
    done = subprocess.run([sys.executable, str(root / "benches" / "reset" / "run.py"), "--dir", str(folder)],
                          capture_output=True, text=True, env=env, timeout=60)
    assert done.returncode == 1
    assert "package scipy is missing" in done.stderr
    assert not folder.exists()
