"""Synthesised logic as XSPICE digital primitives

ngspice's d_cosim loses its state when the analog solver rejects a step
after an input event from an analog crossing (seen with both Icarus and
Verilator), so the logic that acts in a loop run is synthesised by Yosys
to simple gates and flops and simulated by XSPICE's own digital models,
which take part in the solver's rollback.
"""

import json
import pathlib
import subprocess

GATES = {
    "$_AND_": "d_and", "$_NAND_": "d_nand", "$_OR_": "d_or", "$_NOR_": "d_nor",
    "$_XOR_": "d_xor", "$_XNOR_": "d_xnor",
}
SINGLE = {"$_NOT_": "d_inverter", "$_BUF_": "d_buffer"}
FLOPS = {"$_DFF_P_": None, "$_DFF_PN0_": "reset", "$_DFF_PN1_": "set"}
IGNORED = {"$scopeinfo"}


class SynthesisError(RuntimeError):
    pass


def synthesise(sources, top, parameters, folder):
    """Run Yosys on the sources with the top's parameters fixed, and return its JSON netlist."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = top + "".join(f"_{key}{value}" for key, value in parameters.items())
    target = folder / f"{name.lower()}.json"
    settings = " ".join(f"-set {key} {value}" for key, value in parameters.items())
    script = "\n".join([
        "read_verilog -sv " + " ".join(str(source) for source in sources),
        f"chparam {settings} {top}" if parameters else "",
        f"synth -flatten -top {top}",
        "dfflegalize -cell $_DFF_PN0_ 0 -cell $_DFF_PN1_ 0 -cell $_DFF_P_ 0",
        "abc -g AND,NAND,OR,NOR,XOR,XNOR",
        "opt_clean",
        f"write_json {target}",
    ])
    log = folder / f"{name.lower()}.yosys.log"

    # Delete the old netlist, so a failed run cannot leave it to be read
    target.unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script.replace("\n", "; ")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise SynthesisError(f"yosys failed for {top}: {result.stderr.strip() or log}")
    return target


def netlist(json_path, top, inputs, outputs, prefix, gate_delay="1p", flop_delay="20p"):
    """XSPICE instances for one synthesised module.

    inputs and outputs name the digital nodes that carry each port's bits, MSB
    first, as a dict from port name to a list of node names.
    """
    try:
        design = json.loads(pathlib.Path(json_path).read_text())
    except (OSError, ValueError) as error:
        raise SynthesisError(f"{json_path}: cannot read the netlist ({error})") from None
    modules = design.get("modules") if isinstance(design, dict) else None
    module = modules.get(top) if isinstance(modules, dict) else None
    if not isinstance(module, dict) or not {"ports", "cells"} <= module.keys():
        raise SynthesisError(f"{top} is not in {json_path}")

    nets = {}
    lines = []
    constants = set()
    driven = set()
    used = set()

    # Refuse port names the module does not have
    for given, direction in ((inputs, "input"), (outputs, "output")):
        unknown = [port for port in given if module["ports"].get(port, {}).get("direction") != direction]
        if unknown:
            raise SynthesisError(f"{top}: no {direction} port {', '.join(unknown)}")

    def drive(bit):
        if bit in driven:
            raise SynthesisError(f"{top}: bit {bit} has more than one driver")
        driven.add(bit)
        return node(bit)

    def load(bit):
        used.add(bit)
        return node(bit)

    def node(bit):
        if bit in ("0", "1"):
            constants.add(bit)
            return f"{prefix}const{bit}"
        if bit in ("x", "z"):
            raise SynthesisError(f"{top}: undriven or unknown bit in the netlist")
        return nets.setdefault(bit, f"{prefix}n{bit}")

    # Bind the ports
    for port, info in module["ports"].items():
        bits = list(reversed(info["bits"]))
        if info["direction"] == "input":
            names = inputs.get(port)
            if names is None or len(names) != len(bits):
                raise SynthesisError(f"{top}: input {port} needs {len(bits)} nodes")
            for bit, name in zip(bits, names):
                if bit in nets:
                    raise SynthesisError(f"{top}: input bit {port} is bound twice")
                nets[bit] = name
                driven.add(bit)
        elif info["direction"] != "output":
            raise SynthesisError(f"{top}: port {port} is {info['direction']}")

    # Map the cells
    resets = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        pins = {pin: bits[0] for pin, bits in cell["connections"].items()}
        label = f"a{prefix}{index}"
        if kind in IGNORED:
            continue
        if kind in GATES:
            lines.append(f"{label} [{load(pins['A'])} {load(pins['B'])}] {drive(pins['Y'])} {prefix}{GATES[kind]}")
        elif kind in SINGLE:
            lines.append(f"{label} {load(pins['A'])} {drive(pins['Y'])} {prefix}{SINGLE[kind]}")
        elif kind in FLOPS:
            set_pin, reset_pin = "NULL", "NULL"
            if FLOPS[kind]:
                # XSPICE's set and reset are active high
                active = resets.get(pins["R"])
                if active is None:
                    active = f"{prefix}rst{len(resets)}"
                    resets[pins["R"]] = active
                    lines.append(f"a{prefix}rinv{len(resets)} {load(pins['R'])} {active} {prefix}d_inverter")
                if FLOPS[kind] == "reset":
                    reset_pin = active
                else:
                    set_pin = active
            lines.append(f"{label} {load(pins['D'])} {load(pins['C'])} {set_pin} {reset_pin} "
                         f"{drive(pins['Q'])} NULL {prefix}d_dff")
        else:
            raise SynthesisError(f"{top}: cell {name} of type {kind} has no XSPICE primitive")

    # Drive the output nodes
    for port, info in module["ports"].items():
        if info["direction"] != "output":
            continue
        bits = list(reversed(info["bits"]))
        names = outputs.get(port)
        if names is None or len(names) != len(bits):
            raise SynthesisError(f"{top}: output {port} needs {len(bits)} nodes")
        for position, (bit, name) in enumerate(zip(bits, names)):
            lines.append(f"a{prefix}out_{port}_{position} {load(bit)} {name} {prefix}d_buffer")

    # Refuse a net that nothing drives, which XSPICE would leave unknown
    floating = sorted(nets[bit] for bit in used - driven if bit not in ("0", "1"))
    if floating:
        raise SynthesisError(f"{top}: no driver on {', '.join(floating)}")

    for bit in sorted(constants):
        kind = "d_pullup" if bit == "1" else "d_pulldown"
        lines.append(f"a{prefix}tie{bit} {prefix}const{bit} {prefix}{kind}")

    models = [f".model {prefix}{model} {model}(rise_delay={gate_delay} fall_delay={gate_delay})"
              for model in sorted(set(GATES.values()) | set(SINGLE.values()))]
    models.append(f".model {prefix}d_dff d_dff(clk_delay={flop_delay} set_delay={flop_delay} "
                  f"reset_delay={flop_delay} rise_delay=1p fall_delay=1p ic=0)")
    models += [f".model {prefix}d_pullup d_pullup", f".model {prefix}d_pulldown d_pulldown"]
    return "\n".join(lines + models) + "\n"
