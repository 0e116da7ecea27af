"""Bench plumbing shared by the command benches"""

import argparse
import importlib
import importlib.util
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib

from kerfrac.xspice import SynthesisError

ROOT = pathlib.Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"

CORNERS = {
    "tt": {"process": "tt", "vdd": 0.700, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss": {"process": "ss", "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2},
    "ff": {"process": "ff", "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.8},
}

# Crossings of the specification's ranges, run by hand only
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": -40, "rscale": 1.2, "cscale": 1.2},
    "ff_hot": {"process": "ff", "vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.8},
    "ss_rc_low": {"process": "ss", "vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.8},
    "ff_rc_high": {"process": "ff", "vdd": 0.735, "temp": -40, "rscale": 1.2, "cscale": 1.2},
}
CORNERS_BY_HAND = {**CORNERS, **CROSSINGS}

LIMITS = ROOT / "signoff" / "kerfrac.limits.toml"

WIRE_LOAD = "0.15f"


class BenchError(RuntimeError):
    pass


# Modules that the figure code imports, with the package that provides each (requirements.txt)
REQUIRED = {"numpy": "numpy", "scipy.optimize": "scipy", "scipy.signal": "scipy"}


def require_packages(required=REQUIRED):
    """Import the modules that the figures need, before any simulation."""
    for module, package in required.items():
        try:
            importlib.import_module(module)
        except ImportError as error:
            raise BenchError(f"Python package {package} is missing ({error}). Install requirements.txt, "
                             f"for example with `make setup` or `python3 -m pip install -r requirements.txt`"
                             ) from None


class Setup:
    """Corner, run folder, header and leaf netlist of one bench run.

    Under signoff the environment names all of them. Run by hand, the
    header and the leaf netlist are written into the run folder.
    """

    def __init__(self, leaves, corner=None, folder=None, wire=WIRE_LOAD):
        require_packages()
        env_corner = os.environ.get("SIGNOFF_CORNER")
        self.under_signoff = bool(env_corner)
        self.wire = wire
        self.cpu = {}
        if self.under_signoff:
            self.corner = env_corner
            try:
                self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
                self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
                self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
                self.vdd = float(os.environ["SIGNOFF_VDD"])
                self.temp = float(os.environ["SIGNOFF_TEMP"])
                self.rscale = float(os.environ["SIGNOFF_RSCALE"])
                self.cscale = float(os.environ["SIGNOFF_CSCALE"])
            except KeyError as error:
                raise BenchError(f"{error.args[0]} is not set under signoff") from None
            except ValueError as error:
                raise BenchError(f"signoff corner {env_corner}: {error}") from None
            self.seed = os.environ.get("SIGNOFF_SEED") or "1"
        else:
            self.corner = corner or "tt"
            if self.corner not in CORNERS_BY_HAND:
                raise BenchError(f"unknown corner {self.corner}")
            values = CORNERS_BY_HAND[self.corner]
            self.folder = pathlib.Path(folder or f"build/bench/{self.corner}").resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.vdd = values["vdd"]
            self.temp = values["temp"]
            self.rscale = values["rscale"]
            self.cscale = values["cscale"]
            self.seed = "1"
            self.header = self.folder / "header.spice"
            self.header.write_text(
                f"* {self.corner}\n"
                f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_{values['process'].upper()}.pm\n"
                f".temp {self.temp}\n.param vdd={self.vdd}\n"
                f".param rscale={self.rscale}\n.param cscale={self.cscale}\n")
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("".join((ANALOG / f"{leaf}.sp").read_text() + "\n" for leaf in leaves))
            init = self.folder / "spice"
            init.mkdir(exist_ok=True)
            osdi = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi"
            (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
            os.environ["SPICE_USERINIT_DIR"] = str(init)

    def preamble(self, parents=()):
        """Deck lines that load models, leaves, parents and the wire load."""
        lines = [f".include {self.header}", f".param cwire={self.wire}", f".include {self.netlist}"]
        lines += [f".include {ANALOG / (parent + '.sp')}" for parent in parents]
        return "\n".join(lines) + "\n"

    def run(self, name, deck, timeout=3600, outputs=()):
        """Run one deck in batch mode and return its log text.

        The named output files, and those the deck's wrdata lines name, are deleted
        first, so a run that fails cannot leave an older file to be read. Each named
        output must exist afterwards. The run's own CPU time is kept in self.cpu[name].
        """
        written = set(outputs) | set(_WRDATA.findall(deck))
        for output in written:
            (self.folder / output).unlink(missing_ok=True)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.folder,
                                       stdout=stream, stderr=subprocess.STDOUT)
            deadline = time.monotonic() + timeout
            while True:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    break
                if time.monotonic() > deadline:
                    process.kill()
                    os.wait4(process.pid, 0)
                    raise BenchError(f"{name}: ngspice ran past {timeout} s")
                time.sleep(0.2)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text()
        check_log(text, name, process.returncode)

        # Make sure each named output was written by this run
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if missing:
            raise BenchError(f"{name}: ngspice wrote no {', '.join(missing)}")
        return text


# A singular matrix during gmin stepping is only a warning; a run that fails on it ends
# with one of these lines, or short of its stop time, which the benches check.
# A failed measurement prints an error line and then the meas line with "failed!".
_FATAL = re.compile(r"(?im)^(?:error|.*\berror:|.*timestep too small|.*simulation interrupted"
                    r"|.*aborted|.*unable to open input file|.*mismatched xspice|.*no simulations run"
                    r"|\s*\.?meas\b.*\bfailed!|.*is not available or has zero length).*$")

_WRDATA = re.compile(r"(?im)^\s*wrdata\s+(\S+)")


def check_log(text, name, code=0):
    """Raise when ngspice failed, which it often reports with exit code 0."""
    if not text.strip():
        raise BenchError(f"{name}: empty ngspice log")
    bad = _FATAL.search(text)
    if bad:
        raise BenchError(f"{name}: {bad.group(0).strip()}")
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}")


def report(name, value, unit=""):
    """Print one figure in the form signoff reads. Only a finite real number is printed."""
    if value is None or isinstance(value, (str, bytes)) or getattr(value, "ndim", 0) != 0:
        raise BenchError(f"{name}: no value ({value!r})")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise BenchError(f"{name}: not finite ({number})")
    print(f"{name} = {number:.6g}", flush=True)


def judged_at(row, corner, limits=LIMITS):
    """True when the specification judges row at corner.

    A bench uses this only to leave out a run whose figure no row reads at that corner,
    never to choose a setting of the circuit. A row without a corner list holds at every
    corner, crossings included; one with a list is judged only at the corners it names.
    """
    try:
        table = tomllib.loads(pathlib.Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"limits file {limits}: {error}") from None
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise BenchError(f"limits file {limits}: {len(rows)} rows named {row}")
    corners = rows[0].get("corners")
    if corners is None:
        return True
    if not isinstance(corners, list) or not all(isinstance(name, str) for name in corners):
        raise BenchError(f"limits file {limits}: row {row} has a corner list that is not a list of names")
    return corner in corners


def require_programs(names):
    """Fail unless every named program is on the path."""
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def run_folder(description):
    """Run folder of a bench without corners: $SIGNOFF_DIR under signoff, --dir by hand."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", help="run folder when not under signoff")
    args = parser.parse_args()
    try:
        require_packages()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        parser.error("give --dir or set SIGNOFF_DIR")
    return pathlib.Path(folder).resolve()


def run_main(main):
    """Run a bench's main and end with an error line and exit code 1 when it fails."""
    try:
        code = main()
    except (BenchError, SynthesisError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

    # A main that returns a failure code must not end as a pass
    if code:
        print(f"error: bench returned {code}", file=sys.stderr, flush=True)
        sys.exit(1)


def load_bench(block):
    """Import another block's bench module for its run functions."""
    path = ROOT / "benches" / block / "bench.py"
    if not path.is_file():
        raise BenchError(f"no bench named {block}")
    spec = importlib.util.spec_from_file_location(f"bench_{block}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
