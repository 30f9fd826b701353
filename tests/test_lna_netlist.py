import os

import pytest

from hayfet import kits
from hayfet.checks import ideal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ideal_elements.spice")
MODELS = os.path.join(ROOT, "tests", "cases", "ideal_models.spice")


def allowed():
    return ideal.kit_models(kits.load("sky130")) | ideal.defined_subckts(MODELS)


# the built schematics

@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_no_ideal_element_in_the_lna(kit_name, capsys):
    netlist = os.path.join(ROOT, "build", kit_name, "lna.spice")
    assert os.path.isfile(netlist), f"{netlist} is missing: run make all first"
    models = os.path.join(ROOT, "build", kit_name, "lna_spirals.spice")
    assert ideal.main([kit_name, netlist, "lna", "--models", models]) == 0, capsys.readouterr().err


# cases written here

def test_kit_devices_and_listed_models_pass():
    assert ideal.ideal_elements(CASES, "kit_devices", allowed()) == []


def test_spiral_model_not_allowed_without_its_file():
    found = ideal.ideal_elements(CASES, "kit_devices", ideal.kit_models(kits.load("sky130")))
    assert found == ["XL1 A B GND spiral_model"]


def test_ideal_capacitor_caught():
    assert ideal.ideal_elements(CASES, "ideal_capacitor", allowed()) == ["C1 A GND 1p"]


def test_model_name_on_a_node_is_not_a_model():
    assert ideal.ideal_elements(CASES, "model_name_as_node", allowed()) == ["R1 spiral_model B 100"]


def test_continuation_lines_joined():
    assert ideal.ideal_elements(CASES, "continued_device", allowed()) == []
    assert ideal.ideal_elements(CASES, "continued_ideal", allowed()) == ["V1 A GND 1.8"]


def test_cell_with_no_element_fails():
    with pytest.raises(ideal.NetlistError, match="no element"):
        ideal.ideal_elements(CASES, "no_element", allowed())


def test_cell_without_ends_fails():
    with pytest.raises(ideal.NetlistError, match="no .ends"):
        ideal.ideal_elements(CASES, "unended", allowed())


def test_missing_cell_fails():
    with pytest.raises(ideal.NetlistError, match="0 .subckt other"):
        ideal.ideal_elements(CASES, "other", allowed())


def test_missing_netlist_fails(tmp_path, capsys):
    assert ideal.main(["sky130", str(tmp_path / "none.spice"), "lna"]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_model_file_without_subcircuits_fails(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(ideal.NetlistError, match="no .subckt"):
        ideal.defined_subckts(str(path))


def test_nokit_refused(capsys):
    assert ideal.main(["nokit", CASES, "kit_devices"]) == 1
    assert "nokit" in capsys.readouterr().err
