import argparse
import re
import sys

from hayfet import kits


class NetlistError(ValueError):
    """A netlist that cannot be read, or holds no such cell."""


def kit_models(kit):
    models = set(kit.DEVICE.values())
    for table in ("LNA_MIM", "LNA_RES", "LNA_RSB", "MIM_DAMP_RES"):
        facts = getattr(kit, table, None)
        if facts:
            models |= {facts["device"], facts.get("model", "")}
    if kit.SPIRAL["lvs"] == "inductor":
        models.add(kit.SPIRAL["device"])
    elif "stand_in_model" in kit.SPIRAL:
        models.add(kit.SPIRAL["stand_in_model"])
    return {m for m in models if m}


def defined_subckts(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    names = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I))
    if not names:
        raise NetlistError(f"{path}: no .subckt line")
    return names


def cell_lines(path, cell):
    """The element lines of one .subckt, continuation lines joined."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    lines = []
    for line in raw:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    starts = [i for i, l in enumerate(lines) if l.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"{path}: {len(starts)} .subckt {cell} lines, expected one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise NetlistError(f"{path}: .subckt {cell} has no .ends")


def model_of(line):
    """The model or subcircuit that an element line names: its last word that is not a parameter."""
    words = [w for w in line.split()[1:] if "=" not in w]
    return words[-1].strip("$[]\\") if words else ""


def ideal_elements(path, cell, allowed):
    """The lines of `cell` that name no allowed model: an ideal source, resistor, capacitor or inductor, or an
    unknown model. A cell with no element fails."""
    body = cell_lines(path, cell)
    elements = [l for l in body if not l.startswith(".")]
    if not elements:
        raise NetlistError(f"{path}: .subckt {cell} holds no element")
    return [l for l in elements if model_of(l) not in allowed]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hayfet.checks.ideal")
    parser.add_argument("kit")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--models", action="append", default=[],
                        help="a file whose subcircuits the cell may name (the spirals' models)")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        allowed = kit_models(kit)
        for path in args.models:
            allowed |= defined_subckts(path)
        found = ideal_elements(args.netlist, args.cell, allowed)
    except (NetlistError, kits.KitError) as error:
        print(f"ideal check: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"ideal check: {args.kit} {args.cell}: not a kit device or an allowed model: {line}", file=sys.stderr)
    if found:
        return 1
    print(f"ideal check: {args.kit} {args.cell}: every element is a kit device or an allowed model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
