"""xschem's LVS netlists (build/KIT/CELL.spice, from `make all`) hold the same devices, nodes and sizes as the
primitives' own subcircuits, and the ports in the order of the signoff configurations."""

import os
import re

import pytest

from hayfet import kits
from hayfet.__main__ import make_instance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["rf_mos_n", "rf_mos_p", "cascode", "guard_ring", "spiral"]


def number(word):
    """A parameter's value written one way: W=8.0 and W=8 are the same size."""
    if "=" not in word:
        return word
    key, value = word.split("=", 1)
    unit = value[-1] if value[-1] in "um" else ""
    try:
        return f"{key}={float(value[:len(value) - len(unit)]):g}{unit}"
    except ValueError:
        return word


def device(line):
    """A device line without its instance name; a two-terminal resistor's ends in either order."""
    words = [number(w) for w in line.split()[1:]]
    if "res_" in " ".join(words):
        words[:2] = sorted(words[:2])
    return " ".join(words)


def devices(text):
    """(subckt line, sorted device lines with the instance name dropped), from the first .subckt to .ends."""
    lines = [l for l in text.splitlines() if l.strip() and not l.startswith("*")]
    head = next(l for l in lines if l.lower().startswith(".subckt"))
    body = lines[lines.index(head) + 1:lines.index(next(l for l in lines if l.lower().startswith(".ends")))]
    return head.split(), sorted(device(l) for l in body)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
@pytest.mark.parametrize("cell_name", CELLS)
def test_xschem_netlist_equals_the_primitive(kit_name, cell_name, tmp_path):
    path = os.path.join(ROOT, "build", kit_name, f"{cell_name}.spice")
    assert os.path.isfile(path), f"{path} is missing: run make all first"
    with open(path) as f:
        drawn = devices(f.read())
    own = devices(make_instance(kits.load(kit_name), cell_name, str(tmp_path))[2])
    assert drawn == own


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_configuration_port_order(kit_name):
    with open(os.path.join(ROOT, "signoff", f"prims_{kit_name}.toml")) as f:
        text = f.read()
    for name, ports in re.findall(r'name = "(\w+)"\nports = "([^"]+)"', text):
        with open(os.path.join(ROOT, "build", kit_name, f"{name}.spice")) as f:
            assert devices(f.read())[0][2:] == ports.split()
