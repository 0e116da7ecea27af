"""XSPICE logic mapping tests"""

import json
import os
import shutil
import sys

import pytest

from kerfrac import xspice
from kerfrac.xspice import SynthesisError

GATE_KINDS = {
    "d_and": lambda a, b: a & b, "d_nand": lambda a, b: 1 - (a & b),
    "d_or": lambda a, b: a | b, "d_nor": lambda a, b: 1 - (a | b),
    "d_xor": lambda a, b: a ^ b, "d_xnor": lambda a, b: 1 - (a ^ b),
}


class Logic:
    """Zero-delay evaluation of an XSPICE digital netlist, flops starting at ic=0."""

    def __init__(self, text):
        self.kinds = {}
        for line in text.splitlines():
            if line.startswith(".model"):
                _, name, rest = line.split(None, 2)
                self.kinds[name] = rest.split("(")[0]

        # Group bracketed ports into lists
        self.cells = []
        for line in text.splitlines():
            if not line.startswith("a"):
                continue
            tokens = line.replace("[", " [ ").replace("]", " ] ").split()
            ports, group = [], None
            for token in tokens[1:-1]:
                if token == "[":
                    group = []
                elif token == "]":
                    ports.append(group)
                    group = None
                elif group is not None:
                    group.append(token)
                else:
                    ports.append(token)
            self.cells.append((self.kinds[tokens[-1]], ports))

        self.values = {}
        self.flops = {index: 0 for index, (kind, _) in enumerate(self.cells) if kind == "d_dff"}

    def settle(self):
        for _ in range(200):
            changed = False
            for index, (kind, ports) in enumerate(self.cells):
                if kind in GATE_KINDS:
                    a, b = (self.values.get(name) for name in ports[0])
                    out = None if None in (a, b) else GATE_KINDS[kind](a, b)
                    target = ports[1]
                elif kind in ("d_inverter", "d_buffer"):
                    a = self.values.get(ports[0])
                    out = None if a is None else (1 - a if kind == "d_inverter" else a)
                    target = ports[1]
                elif kind in ("d_pullup", "d_pulldown"):
                    out, target = int(kind == "d_pullup"), ports[0]
                else:
                    data, clock, set_pin, reset_pin, target, _ = ports
                    set_on = self.values.get(set_pin, 0) if set_pin != "NULL" else 0
                    reset_on = self.values.get(reset_pin, 0) if reset_pin != "NULL" else 0
                    assert not (set_on and reset_on), "set and reset both active"
                    if set_on:
                        self.flops[index] = 1
                    elif reset_on:
                        self.flops[index] = 0
                    out = self.flops[index]
                if self.values.get(target) != out:
                    self.values[target] = out
                    changed = True
            if not changed:
                return
        raise AssertionError("logic does not settle")

    def apply(self, **levels):
        before = dict(self.values)
        self.values.update(levels)
        self.settle()

        # Clock each flop whose clock rose, with the data it had before the edge
        for index in self.flops:
            data, clock = self.cells[index][1][:2]
            if before.get(clock) == 0 and self.values.get(clock) == 1:
                self.flops[index] = before.get(data)
        self.settle()

    def word(self, names):
        bits = [self.values.get(name) for name in names]
        assert None not in bits, f"unknown bit among {names}"
        return int("".join(str(bit) for bit in bits), 2)


def port(direction, bits):
    return {"direction": direction, "bits": bits}


def cell(kind, **pins):
    return {"type": kind, "connections": {pin: [bit] for pin, bit in pins.items()}}


def write_design(tmp_path, ports, cells, top="top"):
    path = tmp_path / f"{top}.json"
    path.write_text(json.dumps({"modules": {top: {"ports": ports, "cells": cells}}}))
    return path


# Every gate, Y[0] to Y[7] from bits 4 to 11
GATE_PORTS = {"A": port("input", [2]), "B": port("input", [3]), "Y": port("output", list(range(4, 12)))}
GATE_CELLS = {
    "g0": cell("$_AND_", A=2, B=3, Y=4), "g1": cell("$_NAND_", A=2, B=3, Y=5),
    "g2": cell("$_OR_", A=2, B=3, Y=6), "g3": cell("$_NOR_", A=2, B=3, Y=7),
    "g4": cell("$_XOR_", A=2, B=3, Y=8), "g5": cell("$_XNOR_", A=2, B=3, Y=9),
    "g6": cell("$_NOT_", A=2, Y=10), "g7": cell("$_BUF_", A=3, Y=11),
    "info": {"type": "$scopeinfo", "connections": {}},
}
Y_NAMES = [f"y{bit}" for bit in range(7, -1, -1)]


@pytest.mark.parametrize("a, b", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_each_gate_keeps_its_function(tmp_path, a, b):
    text = xspice.netlist(write_design(tmp_path, GATE_PORTS, GATE_CELLS), "top",
                          {"A": ["a"], "B": ["b"]}, {"Y": Y_NAMES}, "g_")
    logic = Logic(text)
    logic.apply(a=a, b=b)
    expected = [a & b, 1 - (a & b), a | b, 1 - (a | b), a ^ b, 1 - (a ^ b), 1 - a, b]
    assert logic.word(Y_NAMES) == sum(bit << position for position, bit in enumerate(expected))


# Flops of each reset kind, Q[0] plain, Q[1] reset low, Q[2] set low
FLOP_PORTS = {"CLK": port("input", [2]), "RST_N": port("input", [3]), "D": port("input", [4]),
              "Q": port("output", [5, 6, 7])}
FLOP_CELLS = {
    "f0": cell("$_DFF_P_", C=2, D=4, Q=5),
    "f1": cell("$_DFF_PN0_", C=2, D=4, R=3, Q=6),
    "f2": cell("$_DFF_PN1_", C=2, D=4, R=3, Q=7),
}


def test_flops_reset_set_and_clock(tmp_path):
    text = xspice.netlist(write_design(tmp_path, FLOP_PORTS, FLOP_CELLS), "top",
                          {"CLK": ["clk"], "RST_N": ["rst_n"], "D": ["d"]}, {"Q": ["q2", "q1", "q0"]}, "f_")
    assert text.count("d_inverter\n") == 1
    logic = Logic(text)

    # Reset low: Q[1] cleared, Q[2] set, Q[0] at its initial 0
    logic.apply(clk=0, rst_n=0, d=1)
    assert logic.word(["q2", "q1", "q0"]) == 0b100
    logic.apply(clk=1)
    assert logic.word(["q2", "q1", "q0"]) == 0b101

    # Reset high: every flop follows D on a rising edge only
    logic.apply(clk=0, rst_n=1)
    assert logic.word(["q2", "q1", "q0"]) == 0b101
    logic.apply(clk=1)
    assert logic.word(["q2", "q1", "q0"]) == 0b111
    logic.apply(d=0)
    assert logic.word(["q2", "q1", "q0"]) == 0b111
    logic.apply(clk=0)
    assert logic.word(["q2", "q1", "q0"]) == 0b111
    logic.apply(clk=1)
    assert logic.word(["q2", "q1", "q0"]) == 0b000


def test_constant_outputs_are_tied(tmp_path):
    ports = {"A": port("input", [2]), "Y": port("output", ["0", "1", 2])}
    text = xspice.netlist(write_design(tmp_path, ports, {}), "top", {"A": ["a"]}, {"Y": ["y2", "y1", "y0"]}, "c_")
    logic = Logic(text)
    logic.apply(a=1)
    assert logic.word(["y2", "y1", "y0"]) == 0b110
    logic.apply(a=0)
    assert logic.word(["y2", "y1", "y0"]) == 0b010


def test_models_carry_the_given_delays(tmp_path):
    path = write_design(tmp_path, FLOP_PORTS, dict(FLOP_CELLS, g=cell("$_AND_", A=2, B=3, Y=8)))
    text = xspice.netlist(path, "top", {"CLK": ["c"], "RST_N": ["r"], "D": ["d"]}, {"Q": ["q2", "q1", "q0"]},
                          "m_", gate_delay="3p", flop_delay="25p")
    models = {line.split()[1]: line for line in text.splitlines() if line.startswith(".model")}
    assert "rise_delay=3p fall_delay=3p" in models["m_d_and"]
    assert "rise_delay=3p fall_delay=3p" in models["m_d_inverter"]
    assert "clk_delay=25p set_delay=25p reset_delay=25p" in models["m_d_dff"]
    assert "ic=0" in models["m_d_dff"]

    # Every gate model sets its delays, because XSPICE's default is 1 ns
    for name, line in models.items():
        if not name.endswith(("pullup", "pulldown")):
            assert "rise_delay=" in line and "fall_delay=" in line


def test_prefix_keeps_two_netlists_apart(tmp_path):
    path = write_design(tmp_path, GATE_PORTS, GATE_CELLS)
    first = xspice.netlist(path, "top", {"A": ["a"], "B": ["b"]}, {"Y": Y_NAMES}, "p_")
    second = xspice.netlist(path, "top", {"A": ["a"], "B": ["b"]}, {"Y": Y_NAMES}, "q_")
    labels = [line.split()[0] for line in first.splitlines() + second.splitlines() if line.startswith("a")]
    models = [line.split()[1] for line in first.splitlines() + second.splitlines() if line.startswith(".model")]
    assert len(labels) == len(set(labels))
    assert len(models) == len(set(models))


# Refused netlists

BAD_DESIGNS = {
    "unknown cell": (GATE_PORTS, {"g": cell("$_MUX_", A=2, B=3, S=2, Y=4)}, "no XSPICE primitive"),
    "unknown bit": (GATE_PORTS, {"g": cell("$_AND_", A=2, B="x", Y=4)}, "unknown bit"),
    "floating net": (GATE_PORTS, {"g": cell("$_AND_", A=2, B=40, Y=4)}, "no driver"),
    "undriven output": (GATE_PORTS, {}, "no driver"),
    "two drivers": (GATE_PORTS, {"g": cell("$_AND_", A=2, B=3, Y=4), "h": cell("$_OR_", A=2, B=3, Y=4)},
                    "more than one driver"),
    "driven input": (GATE_PORTS, {"g": cell("$_NOT_", A=3, Y=2)}, "more than one driver"),
    "inout port": (dict(GATE_PORTS, A=port("inout", [2])), GATE_CELLS, "A is inout"),
    "input bound twice": (dict(GATE_PORTS, B=port("input", [2])), GATE_CELLS, "bound twice"),
}


@pytest.mark.parametrize("case", sorted(BAD_DESIGNS))
def test_bad_design_raises(tmp_path, case):
    ports, cells, message = BAD_DESIGNS[case]
    path = write_design(tmp_path, ports, cells)
    inputs = {name: [name.lower()] for name, info in ports.items() if info["direction"] == "input"}
    with pytest.raises(SynthesisError, match=message):
        xspice.netlist(path, "top", inputs, {"Y": Y_NAMES}, "b_")


@pytest.mark.parametrize("inputs, outputs, message", [
    ({"A": ["a"]}, {"Y": Y_NAMES}, "input B needs 1"),
    ({"A": ["a", "a2"], "B": ["b"]}, {"Y": Y_NAMES}, "input A needs 1"),
    ({"A": ["a"], "B": ["b"]}, {"Y": Y_NAMES[1:]}, "output Y needs 8"),
    ({"A": ["a"], "B": ["b"]}, {}, "output Y needs 8"),
    ({"A": ["a"], "B": ["b"], "C": ["c"]}, {"Y": Y_NAMES}, "no input port C"),
    ({"A": ["a"], "B": ["b"]}, {"Y": Y_NAMES, "Z": ["z"]}, "no output port Z"),
    ({"A": ["a"], "Y": Y_NAMES}, {"B": ["b"]}, "no input port Y"),
])
def test_port_binding_mismatch_raises(tmp_path, inputs, outputs, message):
    path = write_design(tmp_path, GATE_PORTS, GATE_CELLS)
    with pytest.raises(SynthesisError, match=message):
        xspice.netlist(path, "top", inputs, outputs, "b_")


def test_missing_top_raises(tmp_path):
    path = write_design(tmp_path, GATE_PORTS, GATE_CELLS)
    with pytest.raises(SynthesisError, match="other is not in"):
        xspice.netlist(path, "other", {"A": ["a"], "B": ["b"]}, {"Y": Y_NAMES}, "b_")


@pytest.mark.parametrize("text", [None, "", "{\"modules\": {\"top\": {\"ports\": {}", "[1, 2]"])
def test_missing_or_garbled_json_raises(tmp_path, text):
    path = tmp_path / "design.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SynthesisError):
        xspice.netlist(path, "top", {}, {}, "b_")


# Synthesis through Yosys

COUNTER = """
module counter #(parameter [3:0] STEP = 4'd3) (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire [1:0] SEL,
    output reg  [3:0] COUNT,
    output reg        FLAG,
    output wire [2:0] MIX
);
    always @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            COUNT <= 4'd0;
            FLAG <= 1'b1;
        end else begin
            COUNT <= COUNT + STEP;
            FLAG <= ~FLAG;
        end
    assign MIX = {SEL[1] & ~SEL[0], ~(SEL[1] | SEL[0]), 1'b1};
endmodule
"""

needs_yosys = pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys is not installed")
COUNT_NAMES = ["c3", "c2", "c1", "c0"]
MIX_NAMES = ["m2", "m1", "m0"]


@pytest.fixture(scope="module")
def counter_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("counter")
    source = folder / "counter.sv"
    source.write_text(COUNTER)
    path = xspice.synthesise([source], "counter", {"STEP": 5}, folder / "synth")
    assert path == folder / "synth" / "counter_step5.json"
    return xspice.netlist(path, "counter", {"CLK": ["clk"], "RST_N": ["rst_n"], "SEL": ["s1", "s0"]},
                          {"COUNT": COUNT_NAMES, "FLAG": ["flag"], "MIX": MIX_NAMES}, "k_")


@pytest.fixture
def counter(counter_netlist):
    return Logic(counter_netlist)


@needs_yosys
def test_synthesised_counter_counts_by_its_parameter(counter):
    counter.apply(clk=0, rst_n=0, s1=0, s0=0)
    assert counter.word(COUNT_NAMES) == 0
    assert counter.word(["flag"]) == 1
    counter.apply(rst_n=1)
    seen = []
    for _ in range(7):
        counter.apply(clk=1)
        seen.append((counter.word(COUNT_NAMES), counter.word(["flag"])))
        counter.apply(clk=0)
    assert seen == [((5 * k) % 16, (k + 1) % 2) for k in range(1, 8)]

    # Reset acts without a clock
    counter.apply(rst_n=0)
    assert counter.word(COUNT_NAMES) == 0


@needs_yosys
@pytest.mark.parametrize("select, mix", [(0, 0b011), (1, 0b001), (2, 0b101), (3, 0b001)])
def test_synthesised_buses_keep_bit_order(counter, select, mix):
    counter.apply(clk=0, rst_n=0, s1=select >> 1, s0=select & 1)
    assert counter.word(MIX_NAMES) == mix


@needs_yosys
def test_synthesis_error_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(input wire A, output wire Y);\n assign Y = A +;\nendmodule\n")
    with pytest.raises(SynthesisError, match="yosys failed"):
        xspice.synthesise([source], "broken", {}, tmp_path)


def test_old_netlist_is_not_returned(tmp_path, monkeypatch):
    # A stand-in for Yosys that exits cleanly and writes nothing
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "yosys"
    fake.write_text(f"#!{sys.executable}\nimport sys\nsys.exit(0)\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    old = tmp_path / "counter_step5.json"
    old.write_text(json.dumps({"modules": {}}))
    with pytest.raises(SynthesisError):
        xspice.synthesise([tmp_path / "counter.sv"], "counter", {"STEP": 5}, tmp_path)
    assert not old.exists()
