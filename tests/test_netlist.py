import pytest

from badtile import build, starved
from badtile.magic import Request
from badtile.netlist import Circuit
from conftest import CASES


def cards(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_drawn_stage_against_expected_netlist():
    recipes = build.load_recipes(build.ROOT / "cells")
    drawn = recipes["stage_m"].circuit("stage_m").spice()
    assert cards(drawn) == cards((CASES / "stage_m.spice").read_text())


def test_unconnected_terminal_refused():
    circuit = Circuit("c", ["A"])
    with pytest.raises(ValueError, match=r"terminals \['b'\] are not connected"):
        circuit.add("M1", "sg13_hv_nmos", 1, 1, d="A", g="A", s="A")


def test_port_reaching_no_device_refused():
    circuit = Circuit("c", ["A", "B"])
    circuit.add("M1", "sg13_hv_nmos", 1, 1, d="A", g="A", s="A", b="A")
    with pytest.raises(ValueError, match=r"ports \['B'\] reach no device"):
        circuit.spice()


def test_stage_refuses_swapped_kinds():
    nmos, pmos = Request("sg13_hv_nmos", 4, 2, 1), Request("sg13_hv_pmos", 4, 2, 1)
    with pytest.raises(ValueError, match="starve_p must be a pmos"):
        starved.StageSizes(nmos, pmos, nmos, nmos)
