#!/usr/bin/env python3
"""Type out xschem/src/coqlo_rdac.net: the trim string, its tap tree, follower and Ron."""

from pathlib import Path

# loop resistance at code 32 (string below the tap, two switches and Ron), 27 C
R_MID = 720e3
# one code step in current
STEP = 1.0088
# Ron (W=1.5 L=1 at 1.2 V) and two tap switches, taken out of the string
R_FIXED = 6.5e3
# res_high_po_0p69 at 27 C: two contacts plus the body per um of length
R_CONTACTS = 525.0
R_PER_UM = 471.0
# the base of the string below tap 63 is split into this many equal pieces
BASE_PIECES = 12


def loop_resistance(code):
    return R_MID * STEP ** (32 - code)


def length(ohms):
    return round((ohms - R_CONTACTS) / R_PER_UM, 2)


def main():
    lines = [
        "* trim string of 63 geometric segments, two-level tap tree, follower and Ron",
        "* Typed out by xschem/src/gen_rdac.py; edit that script, not this file.",
        ".subckt coqlo_rdac VDD VSS EN VREF12 GATE DRAIN FB "
        + " ".join(f"SEL_C{i}" for i in range(8)) + " " + " ".join(f"SEL_F{j}" for j in range(8)),
        "Mfol DRAIN GATE FB VSS nfet_01v8_lvt W=10 L=1 nf=1 ; low Vt follower in weak inversion keeps 0.2 V for the mirror at ss cold",
        "Mron bot ron_gate VSS VSS nfet_01v8 W=1.5 L=1 nf=1 ; deep triode near 5 kOhm, its +3900 ppm/K trims the balance by about 28 ppm/K",
        "Mron_on ron_gate en_b VREF12 VDD pfet_01v8 W=1 L=0.5 nf=1 ; passes VREF12 with no DC current, so Ron sees it exactly",
        "Mron_off ron_gate en_b VSS VSS nfet_01v8 W=0.42 L=0.5 nf=1 ; turns Ron off while EN is low, so the string draws nothing",
        "Men_n en_b EN VSS VSS nfet_01v8 W=0.42 L=0.15 nf=1 ; minimum inverter",
        "Men_p en_b EN VDD VDD pfet_01v8 W=0.84 L=0.15 nf=1 ; minimum inverter",
    ]

    # string from tap 0 (longest, slowest) down to tap 63
    for code in range(63):
        ohms = loop_resistance(code) - loop_resistance(code + 1)
        lines.append(f"Rs{code} tap{code} tap{code + 1} VSS res_high_po_0p69 L={length(ohms)} ; segment {code}, one 0.88% step")
    base = loop_resistance(63) - R_FIXED
    nodes = ["tap63"] + [f"base{k}" for k in range(1, BASE_PIECES)] + ["bot"]
    for k in range(BASE_PIECES):
        lines.append(f"Rb{k} {nodes[k]} {nodes[k + 1]} VSS res_high_po_0p69 L={length(base / BASE_PIECES)} ; base of the string below tap 63")

    # level 1: tap 8i+j to fine line j, gated by coarse select i
    for code in range(64):
        coarse, fine = divmod(code, 8)
        lines.append(f"Mt{code} line{fine} selc_g{coarse} tap{code} VSS nfet_01v8_lvt W=10 L=0.15 nf=2 ; low Vt: at ss, -40 C a standard device lost half its overdrive from 1.8 to 1.57 V and moved the current by 0.7%")
    # level 2: fine line j to the follower's source
    for fine in range(8):
        lines.append(f"Ml{fine} FB self_g{fine} line{fine} VSS nfet_01v8_lvt W=10 L=0.15 nf=2 ; same as the tap switches, so the path is symmetric")

    # select buffers
    for name in [f"C{i}" for i in range(8)] + [f"F{j}" for j in range(8)]:
        low = name.lower()
        lines += [
            f"Mb{low}n1 sel{low}_b SEL_{name} VSS VSS nfet_01v8 W=0.42 L=0.15 nf=1 ; pin sees one small gate",
            f"Mb{low}p1 sel{low}_b SEL_{name} VDD VDD pfet_01v8 W=0.84 L=0.15 nf=1",
            f"Mb{low}n2 sel{low[0]}_g{low[1]} sel{low}_b VSS VSS nfet_01v8 W=0.84 L=0.15 nf=1 ; drives eight switch gates",
            f"Mb{low}p2 sel{low[0]}_g{low[1]} sel{low}_b VDD VDD pfet_01v8 W=1.68 L=0.15 nf=1",
        ]
    lines.append(".ends")

    target = Path(__file__).with_name("coqlo_rdac.net")
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
