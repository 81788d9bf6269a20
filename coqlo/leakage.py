"""Trim logic on the kit's cells: its SPICE netlist, and its leakage added into the idd bench."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

from .drift import DeckError, compose
from .ngspice import SimulationError, figure, run

POWER = ("VGND", "VNB", "VPB", "VPWR")
SUBCKT_LINE = re.compile(r"(?im)^\.subckt[ \t]+(\S+)((?:[ \t]+[^\s=]+)*)[ \t]*$")
TEMP_LINE = re.compile(r"(?im)^[ \t]*\.temp[ \t]+(\S+)")
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOGIC_DECK = "benches/idd_logic.sp"
SECONDS = 600


# Gate netlist

def pin_orders(kit):
    """{cell: [pins]} of the .subckt lines of a SPICE library."""
    kit = re.sub(r"\n\+", " ", kit)
    return {match[1]: match[2].split() for match in SUBCKT_LINE.finditer(kit)}


def _spice_name(name):
    return re.sub(r"\W", "_", name.lstrip("\\")).strip("_") or "n"


def gate_netlist(design, kit, top):
    """The top module of a Yosys JSON netlist as a SPICE subcircuit of the kit's cells.

    Bus ports become one port a bit (OVR_CODE[3] is OVR_CODE3), and the subcircuit
    ends with the kit's own supply pins, VGND VNB VPB VPWR.
    """
    module = design["modules"][top]
    orders = pin_orders(kit)
    names, taken = {}, {name.lower() for name in POWER}

    def claim(bit, name):
        if bit in names:
            return
        if not isinstance(bit, int):
            raise DeckError(f"{top} has the constant {bit!r} on a net; map constants to tie cells first")
        name = _spice_name(name)
        if name.lower() in taken:
            name = f"{name}_{bit}"
        taken.add(name.lower())
        names[bit] = name

    # Ports, then named nets, then the rest
    ports = []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if bit in names:
                raise DeckError(f"{top}: the port bit {name} is the same net as {names[bit]}")
            claim(bit, name)
            ports.append(names[bit])
    for name, entry in sorted(module["netnames"].items()):
        if entry["hide_name"]:
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                claim(bit, name if len(bits) == 1 else f"{name}_{index}")

    lines = []
    for number, (instance, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            raise DeckError(f"{top}: the cell {kind} of {instance} is not in the kit's SPICE library")
        unknown = set(cell["connections"]) - set(orders[kind])
        if unknown:
            raise DeckError(f"{top}: {kind} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in orders[kind]:
            bits = cell["connections"].get(pin)
            if pin in POWER:
                nodes.append(pin)
            elif bits is None:
                nodes.append(f"open_{number}_{pin.lower()}")
            else:
                (bit,) = bits
                claim(bit, f"n{bit}")
                nodes.append(names[bit])
        lines.append(f"X{number} {' '.join(nodes)} {kind}")

    body = [f".subckt {top} {' '.join(ports)} {' '.join(POWER)}", *lines, f".ends {top}"]
    return "\n".join(_folded(line) for line in body) + "\n"


def _folded(line, width=100):
    words, rows = line.split(), []
    for word in words:
        if rows and len(rows[-1]) + 1 + len(word) <= width:
            rows[-1] += " " + word
        else:
            rows.append(word if not rows else "+ " + word)
    return "\n".join(rows)


def write_netlist(design, kit, output, top):
    text = gate_netlist(json.loads(Path(design).read_text()), Path(kit).read_text(errors="replace"), top)
    Path(output).write_text(f"* {top} on sky130_fd_sc_hd, from {design}\n" + text)


# Leakage in the idd bench

def run_header(deck):
    """The model, option and condition lines that signoff put ahead of the bench in its run deck.

    signoff writes no header.spice for a deck's post script, so we take these lines
    to run the logic at exactly the models and conditions of the macro's run.
    """
    lines = Path(deck).read_text(errors="replace").split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not ends:
        raise DeckError(f"{deck} has no '.include cells.spice' line after its header")
    header = "\n".join(lines[1:ends[0]]) + "\n"
    if len(TEMP_LINE.findall(header)) != 1:
        raise DeckError(f"{deck}: its header holds no single .temp line")
    return header


def logic_leakage(deck, header, kit, root, folder, temperature):
    """{figure: value} of the leakage deck run under the idd run's header."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "header.spice"
    copy.write_text(header)
    log = run(compose(deck, copy, kit, root, {}, folder), folder, SECONDS)

    used = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not used or any(abs(value - temperature) > 0.01 for value in used):
        raise SimulationError(f"{folder}: the leakage run was at {used or 'no'} C, not {temperature:g} C")
    return {name: figure(log, name) for name in ("idd_logic_ua", "idd_logic_gnd_ua")}


def add_leakage(environ, root):
    """{figure: value} of the trim logic's leakage and of the idd bench's sum, for the run in SIGNOFF_DIR."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "PDK_ROOT") if not environ.get(name)]
    if missing:
        raise DeckError(f"{', '.join(missing)} not set")
    folder = Path(environ["SIGNOFF_DIR"])
    macro = figure((folder / "run.log").read_text(errors="replace"), "idd_macro_ua")
    kit = Path(environ["PDK_ROOT"], KIT_SPICE)
    leakage = logic_leakage(root / LOGIC_DECK, run_header(folder / "run.sp"), kit, root, folder / "logic",
                            float(environ["SIGNOFF_TEMP"]))
    return {**leakage, "idd_ua": macro + leakage["idd_logic_ua"]}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m coqlo.leakage")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the trim logic's gate netlist for SPICE")
    netlist.add_argument("design", help="Yosys JSON netlist")
    netlist.add_argument("kit", help="the kit's SPICE library of the cells")
    netlist.add_argument("output")
    netlist.add_argument("--top", default="coqlo_trim")
    commands.add_parser("idd", help="post script of the idd bench: run the leakage deck and print the sum")
    options = parser.parse_args(arguments)

    try:
        if options.command == "netlist":
            write_netlist(options.design, options.kit, options.output, options.top)
            return 0
        values = add_leakage(os.environ, Path.cwd())
    except (DeckError, SimulationError, OSError, KeyError, ValueError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
