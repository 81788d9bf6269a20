#!/usr/bin/env python3
"""Write xschem/coqlo_rdac.sch: the trim string, its tap tree, follower and Ron."""

import textwrap
from pathlib import Path

# Loop resistance at code 32 (string below the tap, two switches and Ron) at 27 C.
# It leaves at least one code beyond the held one at either end of the range at
# the four extremes of ss and ff devices against R and C at 27 C and 1.8 V
# (trim bench). With sf devices and high R and C, or fs devices and low R and C,
# it leaves none at that end.
R_MID = 717e3
# One code step in current. At 0.88% one of 30 seeds gave a 0.901% step with
# ss devices and low R and C at -40 C and 1.62 V.
STEP = 1.0087
# Ron (W=1.5 L=1 at 1.2 V) and two tap switches, taken out of the string
R_FIXED = 6.5e3
# res_high_po_2p85 at 27 C: two contacts plus the body per um of length
R_CONTACTS = 143.0
R_PER_UM = 113.9
# the base of the string below tap 63 is split into this many equal pieces
BASE_PIECES = 66

TITLE = "trim string of 63 geometric segments, two-level tap tree, follower and Ron"
PORTS = (["VDD", "VSS", "EN", "VREF12", "GATE", "DRAIN", "FB"]
         + [f"SEL_C{i}" for i in range(8)] + [f"SEL_F{j}" for j in range(8)])
OUTPUTS = {"DRAIN", "FB"}
SUPPLIES = {"VDD", "VSS"}

# pin positions on the kit's symbols, in SPICE order
MOS_N = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
MOS_P = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
RES = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}

MOS_AREAS = ("mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

PITCH_X, PITCH_Y, COLUMNS = 420, 200, 8


def loop_resistance(code):
    return R_MID * STEP ** (32 - code)


def length(ohms):
    return round((ohms - R_CONTACTS) / R_PER_UM, 2)


def mos(name, d, g, s, b, model, w, l, nf, note=""):
    return (name, model, [d, g, s, b], f"W={w} L={l} nf={nf}", note)


def res(name, p, m, l, note=""):
    return (name, "res_high_po_2p85", [p, m, "VSS"], f"L={l}", note)


def groups():
    core = [
        mos("Mfol", "DRAIN", "GATE", "FB", "VSS", "nfet_01v8_lvt", 10, 1, 1,
            "low Vt follower in weak inversion keeps 0.2 V for the mirror at ss cold"),
        mos("Mron", "bot", "ron_gate", "VSS", "VSS", "nfet_01v8", 1.5, 1, 1,
            "deep triode near 5 kOhm, its +3900 ppm/K trims the balance by about 28 ppm/K"),
        mos("Mron_on", "ron_gate", "en_b", "VREF12", "VDD", "pfet_01v8", 1, 0.5, 1,
            "passes VREF12 with no DC current, so Ron sees it exactly"),
        mos("Mron_off", "ron_gate", "en_b", "VSS", "VSS", "nfet_01v8", 0.42, 0.5, 1,
            "turns Ron off while EN is low, so the string draws nothing"),
        mos("Men_n", "en_b", "EN", "VSS", "VSS", "nfet_01v8", 0.42, 0.15, 1, "minimum inverter"),
        mos("Men_p", "en_b", "EN", "VDD", "VDD", "pfet_01v8", 1.26, 0.25, 1,
            "off with VDD across it while EN is high, so as long as the select buffers' p side"),
    ]

    # string from tap 0 (longest, slowest) down to tap 63
    string = []
    for code in range(63):
        ohms = loop_resistance(code) - loop_resistance(code + 1)
        string.append(res(f"Rs{code}", f"tap{code}", f"tap{code + 1}", length(ohms),
                          "one 0.87% step each, 2.85 um wide: the poly CD of the MOS "
                          "corner moves the string 0.4% each way instead of 1.6%"))
    piece = length((loop_resistance(63) - R_FIXED) / BASE_PIECES)
    nodes = ["tap63"] + [f"base{k}" for k in range(1, BASE_PIECES)] + ["bot"]
    for k in range(BASE_PIECES):
        string.append(res(f"Rb{k}", nodes[k], nodes[k + 1], piece, "base of the string below tap 63"))

    # dummy stripes at both ends of the drawn array, each as long as its neighbour
    first = length(loop_resistance(0) - loop_resistance(1))
    string.insert(0, res("Rdummy0", "VSS", "VSS", first, "dummy stripe, both ends on VSS"))
    string.append(res("Rdummy1", "VSS", "VSS", piece, "dummy stripe, both ends on VSS"))

    # level 1: tap 8i+j to fine line j, gated by coarse select i
    taps = []
    for code in range(64):
        coarse, fine = divmod(code, 8)
        taps.append(mos(f"Mt{code}", f"line{fine}", f"selc_g{coarse}", f"tap{code}", "VSS",
                        "nfet_01v8_lvt", 10, 0.15, 2,
                        "low Vt: at ss, -40 C a standard device lost half its overdrive "
                        "from 1.8 to 1.57 V and moved the current by 0.7%"))

    # level 2: fine line j to the follower's source
    lines = [mos(f"Ml{fine}", "FB", f"self_g{fine}", f"line{fine}", "VSS", "nfet_01v8_lvt", 10, 0.15, 2,
                 "same as the tap switches, so the path is symmetric") for fine in range(8)]

    long_p = ("static buffers, so L=0.25 cuts the leakage of a p-channel device off with VDD "
              "across it from 107 to 0.01 nA/um (ff, 105 C, 1.98 V)")
    buffers = []
    for select in [f"C{i}" for i in range(8)] + [f"F{j}" for j in range(8)]:
        low = select.lower()
        gate = f"sel{low[0]}_g{low[1]}"
        buffers += [
            mos(f"Mb{low}n1", f"sel{low}_b", f"SEL_{select}", "VSS", "VSS", "nfet_01v8", 0.42, 0.15, 1,
                "pin sees one small gate"),
            mos(f"Mb{low}p1", f"sel{low}_b", f"SEL_{select}", "VDD", "VDD", "pfet_01v8", 1.26, 0.25, 1,
                long_p),
            mos(f"Mb{low}n2", gate, f"sel{low}_b", "VSS", "VSS", "nfet_01v8", 0.84, 0.15, 1,
                "drives eight switch gates"),
            mos(f"Mb{low}p2", gate, f"sel{low}_b", "VDD", "VDD", "pfet_01v8", 2.52, 0.25, 1, long_p),
        ]

    return [("follower, Ron and enable", core), ("string", string), ("tap switches", taps),
            ("line switches", lines), ("select buffers", buffers)]


def instance(ref, model, nodes, params, x, y):
    values = dict(part.split("=", 1) for part in params.split())
    attrs = [f"name={ref}", f"model={model}", "spiceprefix=X"]
    if model.startswith(("nfet", "pfet")):
        attrs += [f"W={values['W']}", f"L={values['L']}", f"nf={values['nf']}", MOS_AREAS]
        pins = MOS_N if model.startswith("nfet") else MOS_P
    else:
        attrs += [f"L={values['L']}", "mult=1"]
        pins = RES
    out = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{' '.join(attrs)}}}"]
    for pin, node in zip(pins, nodes):
        px, py = pins[pin]
        out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 0 {{name=l_{ref}_{pin} lab={node}}}")
    return out


def main():
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{coqlo_rdac: {TITLE}}} 0 -320 0 0 0.5 0.5 {{}}")
    out.append("T {Generated by xschem/gen_rdac.py; do not edit. Change the script and run make netlist.} "
               "0 -260 0 0 0.3 0.3 {}")

    for index, port in enumerate(PORTS):
        symbol = "iopin" if port in SUPPLIES else "opin" if port in OUTPUTS else "ipin"
        out.append(f"C {{{symbol}.sym}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

    top = 0
    for heading, devices in groups():
        out.append(f"T {{{heading}}} 0 {top - 120} 0 0 0.4 0.4 {{}}")
        written = set()
        for index, (ref, model, nodes, params, note) in enumerate(devices):
            x, y = (index % COLUMNS) * PITCH_X, top + (index // COLUMNS) * PITCH_Y
            out += instance(ref, model, nodes, params, x, y)
            # a note repeated down a group is written once, at its first device
            if note and note not in written:
                text = "\n".join(textwrap.wrap(note, 50))
                out.append(f"T {{{text}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
                written.add(note)
        top += ((len(devices) + COLUMNS - 1) // COLUMNS) * PITCH_Y + 200

    target = Path(__file__).with_name("coqlo_rdac.sch")
    target.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
