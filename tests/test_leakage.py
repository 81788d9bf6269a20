import pytest

from coqlo.drift import DeckError
from coqlo.leakage import gate_netlist, pin_orders, run_header

KIT = """\
* two cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND
+ VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def design(cells, netnames=None):
    return {"modules": {"top": {
        "ports": {"CLK": {"direction": "input", "bits": [2]},
                  "CODE": {"direction": "output", "bits": [3, 4]}},
        "cells": cells,
        "netnames": netnames or {},
    }}}


def test_pin_orders_follow_continuation_lines():
    orders = pin_orders(KIT)
    assert orders["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert orders["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_gate_netlist_orders_pins_as_the_kit():
    cells = {
        "$abc$1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [5], "Y": [3]}},
        "$ff$2": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "D": [3], "RESET_B": [6], "Q": [4]}},
        "$tie$3": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [6]}},
    }
    text = gate_netlist(design(cells, {"held[0]": {"hide_name": 0, "bits": [5]}}), KIT, "top")
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt top CLK CODE0 CODE1 VGND VNB VPB VPWR"
    assert lines[1] == "X0 held_0 VGND VNB VPB VPWR CODE0 sky130_fd_sc_hd__inv_1"
    assert lines[2] == "X1 CLK CODE0 n6 VGND VNB VPB VPWR CODE1 sky130_fd_sc_hd__dfrtp_1"
    assert lines[3] == "X2 VGND VNB VPB VPWR n6 open_2_lo sky130_fd_sc_hd__conb_1"
    assert lines[-1] == ".ends top"


def test_gate_netlist_refuses_constants_and_unknown_cells():
    constant = {"$abc$1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["1"], "Y": [3]}}}
    with pytest.raises(DeckError, match="constant"):
        gate_netlist(design(constant), KIT, "top")
    unknown = {"$abc$1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [2], "Y": [3]}}}
    with pytest.raises(DeckError, match="not in the kit"):
        gate_netlist(design(unknown), KIT, "top")


def test_run_header_stops_at_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
                    ".include cells.spice\nVsupply vdd 0 {vdd}\n.end\n")
    assert run_header(deck) == ".include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    deck.write_text("* run at tt\n.temp 27\nVsupply vdd 0 {vdd}\n.end\n")
    with pytest.raises(DeckError, match="cells.spice"):
        run_header(deck)
