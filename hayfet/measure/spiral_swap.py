"""Puts a spiral's model in place of its LVS stand-in in an extracted netlist (SKY130's route, DR-1).

On SKY130 the extracted netlist that signoff simulates holds the coil only as the kit's metal resistor (the marked
stretch of the outer lead) between the spiral's two nets, with Magic's capacitance of those nets to the substrate.
`swap` replaces that resistor by an instance of the spiral's model subcircuit and removes Magic's capacitors from
the two spiral nets to the substrate, since the model holds the coil's own oxide capacitance: nothing else of the
netlist changes, and no capacitance is counted twice. `differences` lists what changed, for the tests.
"""

import re

# Nodes that Magic's extraction uses for the substrate and ground.
SUBSTRATE = {"0", "untied_substrate", "vsubs", "sub", "gnd"}


class SwapError(ValueError):
    """A netlist with no stand-in, or with more or fewer than expected."""


def subckt_block(text, cell):
    """(start, end) line indices of `.subckt cell ... .ends` in the netlist's lines."""
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", l, re.I)), None)
    if start is None:
        raise SwapError(f"no .subckt {cell} in the netlist")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise SwapError(f".subckt {cell} has no .ends")
    return start, end


def swap(text, cell, stand_in_model, model_name, substrate_node="0"):
    """The netlist with the stand-in of model `stand_in_model` inside `cell` replaced by `X... a b SUB model_name`.

    Returns (new text, the stand-in's two nodes, the capacitance removed in F)."""
    lines = text.splitlines()
    start, end = subckt_block(text, cell)
    stand_ins = [i for i in range(start + 1, end)
                 if len(lines[i].split()) > 3 and lines[i].split()[3].lower() == stand_in_model.lower()]
    if len(stand_ins) != 1:
        raise SwapError(f"{len(stand_ins)} stand-ins of {stand_in_model} in {cell}, expected one")
    name, a, b = lines[stand_ins[0]].split()[:3]
    # The model's ports in the cell's port order, whichever way round the extraction wrote the stand-in.
    ports = [p.lower() for p in lines[start].split()[2:]]
    if a.lower() in ports and b.lower() in ports and ports.index(a.lower()) > ports.index(b.lower()):
        a, b = b, a
    removed_f = 0.0
    kept = []
    for i, line in enumerate(lines):
        words = line.split()
        if i == stand_ins[0]:
            kept.append(f"X{name}_model {a} {b} {substrate_node} {model_name}")
            continue
        if start < i < end and words and words[0][0].lower() == "c" and len(words) >= 4:
            nodes = {words[1].lower(), words[2].lower()}
            if nodes & {a.lower(), b.lower()} and nodes & SUBSTRATE:
                removed_f += spice_value(words[3])
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", (a, b), removed_f


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", word.strip())
    if not match:
        raise SwapError(f"not a SPICE value: {word!r}")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


def differences(before, after):
    """Lines only in `before` and lines only in `after`, as two sorted lists."""
    a, b = before.splitlines(), after.splitlines()
    return sorted(set(a) - set(b)), sorted(set(b) - set(a))
