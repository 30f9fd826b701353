"""The LNA's schematic netlists (build/KIT/lna.spice, from make all) hold kit devices and the spirals' models only:
no ideal source, inductor, capacitor or resistor in the cell."""

import os

import pytest

from hayfet import kits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def cell_lines(path):
    with open(path) as f:
        lines = [l for l in f.read().splitlines() if l.strip() and not l.startswith("*")]
    start = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt lna "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start + 1:end]


def allowed_models(kit):
    models = set(kit.DEVICE.values()) | {kit.LNA_MIM["device"], kit.LNA_MIM.get("model", ""),
                                          kit.LNA_RES["device"], kit.LNA_RES.get("model", "")}
    models |= {"lna_ls", "lna_ld1", "lna_ld2"}
    if getattr(kit, "LNA_RSB", None):
        models |= {kit.LNA_RSB["device"], kit.LNA_RSB.get("model", "")}
    if kit.SPIRAL["lvs"] == "inductor":
        models.add(kit.SPIRAL["device"])
    return {m for m in models if m}


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_no_ideal_element_in_the_lna(kit_name):
    kit = kits.load(kit_name)
    path = os.path.join(ROOT, "build", kit_name, "lna.spice")
    assert os.path.isfile(path), f"{path} is missing: run make all first"
    allowed = allowed_models(kit)
    lines = cell_lines(path)
    assert lines
    for line in lines:
        words = line.split()
        named = [w.strip("$[]\\") for w in words[1:] if "=" not in w]
        assert any(w in allowed for w in named), f"not a kit device or a spiral model: {line}"


def test_an_ideal_element_is_caught(tmp_path):
    kit = kits.load("sky130")
    path = tmp_path / "lna.spice"
    path.write_text(".subckt lna RFIN RFOUT VDD GND EN\nC1 RFIN GND 1p\n.ends\n")
    line = cell_lines(str(path))[0]
    named = [w for w in line.split()[1:] if "=" not in w]
    assert not any(w in allowed_models(kit) for w in named)
