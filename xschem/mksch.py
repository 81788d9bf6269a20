#!/usr/bin/env python3
"""Type out an xschem leaf schematic from its device list in xschem/src/CELL.net."""

import re
import sys
from pathlib import Path

# symbol, pin names in SPICE order, and where each pin sits on the symbol
MOS_N = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
MOS_P = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
RES = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}
CAP = {"c0": (0, -30), "c1": (0, 30)}
WIRE = {"p": (0, -30), "m": (0, 30)}

PITCH_X, PITCH_Y, COLUMNS = 420, 200, 4


def symbol(model):
    if model.startswith("nfet"):
        return f"sky130_fd_pr/{model}.sym", MOS_N
    if model.startswith("pfet"):
        return f"sky130_fd_pr/{model}.sym", MOS_P
    if model.startswith("res_high_po"):
        return f"sky130_fd_pr/{model}.sym", RES
    if model.startswith("cap_mim"):
        return f"sky130_fd_pr/{model}.sym", CAP
    raise SystemExit(f"mksch: no symbol for model {model}")


def parse(text):
    ports, devices, title = [], [], ""
    for raw in text.splitlines():
        line, _, note = raw.partition(";")
        line, note = line.strip(), note.strip()
        if not line:
            continue
        if line.startswith("*"):
            title = title or line.lstrip("* ").strip()
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            name, ports = words[1], words[2:]
        elif key == ".ends":
            break
        elif key[0] == "m":
            nodes, model, params = words[1:5], words[5], words[6:]
            devices.append((words[0], model, nodes, params, note))
        elif key[0] == "c":
            nodes, model, params = words[1:3], words[3], words[4:]
            devices.append((words[0], model, nodes, params, note))
        elif key[0] == "r":
            # poly resistor with its body terminal: R P M B model
            nodes, model, params = words[1:4], words[4], words[5:]
            devices.append((words[0], model, nodes, params, note))
        else:
            raise SystemExit(f"mksch: cannot read line: {raw}")
    return name, ports, devices, title


def wire_loads(ports, devices, ground):
    """One capacitor per inner net, 1 fF plus 0.4 fF per device terminal on it."""
    count = {}
    for _, model, nodes, _, _ in devices:
        pins = nodes[:3] if model.startswith(("nfet", "pfet")) else nodes[:2]
        for node in pins:
            count[node] = count.get(node, 0) + 1
    inner = [node for node in count if node not in ports]
    return [(node, 1.0 + 0.4 * count[node]) for node in sorted(inner)], ground


def write(source, target, drawn=False):
    name, ports, devices, title = parse(source.read_text())
    ground = "VSS" if "VSS" in ports else ports[-1]
    loads, ground = wire_loads(ports, devices, ground)
    # a drawn leaf gets its wiring from the extraction instead
    if drawn:
        loads = []
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: {title}}} 0 -220 0 0 0.5 0.5 {{}}")
    out.append(f"T {{Typed out by xschem/mksch.py from xschem/src/{source.name}; edit that file and rerun make netlist.}} 0 -170 0 0 0.3 0.3 {{}}")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (ref, model, nodes, params, note) in enumerate(devices):
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        sym, pins = symbol(model)
        values = dict(part.split("=", 1) for part in params)
        attrs = [f"name={ref}", f"model={model}", "spiceprefix=X"]
        if model.startswith(("nfet", "pfet")):
            attrs += [f"W={values.pop('W')}", f"L={values.pop('L')}", f"nf={values.pop('nf', '1')}", "mult=1",
                      "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"", "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
                      "as=\"'int((nf+2)/2) * W/nf * 0.29'\"", "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
                      "nrd=\"'0.29 / W'\"", "nrs=\"'0.29 / W'\"", "sa=0 sb=0 sd=0"]
        elif model.startswith("res_high_po_"):
            attrs += [f"L={values.pop('L')}", "mult=1"]
        elif model.startswith("res_high_po"):
            attrs += [f"W={values.pop('W')}", f"L={values.pop('L')}", "mult=1"]
        else:
            attrs += [f"W={values.pop('W')}", f"L={values.pop('L')}", "MF=1"]
        if values:
            raise SystemExit(f"mksch: {ref} has parameters the symbol cannot take: {values}")
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{' '.join(attrs)}}}")
        for pin, node in zip(pins, nodes):
            px, py = pins[pin]
            out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 0 {{name=l_{ref}_{pin} lab={node}}}")
        if note:
            out.append(f"T {{{note}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
    base = ((len(devices) + COLUMNS - 1) // COLUMNS) * PITCH_Y + 100
    if loads:
        out.append(f"T {{estimated wire loads}} 0 {base - 60} 0 0 0.3 0.3 {{}}")
    for index, (node, farads) in enumerate(loads):
        x, y = (index % 12) * 80, base + (index // 12) * 120
        out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=Cw{index + 1} m=1 value={farads:.1f}f footprint=1206 device=\"wire load\"}}")
        out.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l_w{index + 1}_p lab={node}}}")
        out.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=l_w{index + 1}_m lab={ground}}}")
    target.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    drawn = "--drawn" in sys.argv[1:]
    for argument in sys.argv[1:]:
        if argument == "--drawn":
            continue
        source = Path(argument)
        write(source, source.parent.parent / (source.stem + ".sch"), drawn)
