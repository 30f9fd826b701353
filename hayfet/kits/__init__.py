"""Kit selection and the readers of the kits' own files.

Each kit is one module (sky130.py, sg13g2.py) holding every kit fact that hayfet uses; nothing outside this
folder names a kit. `load(name)` returns that module.
"""

import importlib
import os
import re

# hayfet's kit name -> module; the Makefile's KIT= takes these names.
MODULES = {"sky130": "hayfet.kits.sky130", "ihp": "hayfet.kits.sg13g2"}


class KitError(ValueError):
    """A kit that hayfet does not know, or whose files are missing."""


def names():
    return sorted(MODULES)


def load(name):
    if name not in MODULES:
        raise KitError(f"unknown kit {name!r}: hayfet knows {', '.join(names())}")
    return importlib.import_module(MODULES[name])


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not os.path.isdir(root):
        raise KitError(f"PDK_ROOT {root!r} is not a folder")
    return root


def kit_file(*parts):
    path = os.path.join(pdk_root(), *parts)
    if not os.path.exists(path):
        raise KitError(f"the kit's file {path} is missing")
    return path


_SOURCE = re.compile(r"<source>\s*(\d+)/(\d+)(?:@\d+)?\s*</source>")
_NAME = re.compile(r"<name>\s*([^<]*?)\s*</name>")


def read_lyp(path):
    """Layer name.purpose -> (layer, datatype), from a KLayout layer-properties file of the kit.

    Both kits' files are read: sky130A names a layer 'met1.drawing - 68/20', IHP names it 'Metal1.drawing'.
    """
    with open(path) as f:
        text = f.read()
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name, source = _NAME.search(block), _SOURCE.search(block)
        if not name or not source:
            continue
        key = name.group(1).split(" - ")[0].strip()
        layers.setdefault(key, (int(source.group(1)), int(source.group(2))))
    if not layers:
        raise KitError(f"no layer read from {path}")
    return layers


def pick(table, keys, source):
    """The entries `keys` of a table read from a kit file; a missing one is an error naming the file."""
    missing = [k for k in keys if k not in table]
    if missing:
        raise KitError(f"{source} lacks {', '.join(missing)}")
    return {k: table[k] for k in keys}


def read_magic_extract(path, variant):
    """The lines (split in words) of Magic's extract style ngspice that hold for one variant of it."""
    lines, inside, on = [], False, True
    with open(path) as f:
        for raw in f:
            words = raw.split("#")[0].split()
            if not words:
                continue
            if words[0] == "style":
                if inside:
                    break
                inside, on = words[1:2] == ["ngspice"], True
                continue
            if inside and words[0] == "variants":
                spec = " ".join(words[1:])
                on = spec == "*" or variant in re.findall(r"\(([^)]*)\)", spec)
            elif inside and on:
                lines.append(words)
    if not lines:
        raise KitError(f"{path}: no extract style ngspice")
    return lines


def magic_extract_value(lines, key, path, variant, index=0):
    """The number after the words `key` in a Magic extract line; exactly one such line must hold."""
    words = key.split()
    found = [line[len(words):] for line in lines if line[:len(words)] == words]
    if len(found) != 1:
        raise KitError(f"{path}: {len(found)} lines '{key}' in variant ({variant}), expected one")
    return float(found[0][index])


def check_halves(tcl_path, proc, across="w", along="l"):
    """Fails unless a generator proc grows its box by half of its two sizes on each side (as mos_device does, `across`
    north and south), so that each size lands on twice Magic's internal grid."""
    with open(tcl_path) as f:
        text = f.read()
    start = text.find(f"proc {proc} {{parameters}} {{")
    body = text[start:text.find("\n}\n", start)] if start >= 0 else ""
    names = {"w": "hw", "l": "hl"}
    halves = ["set hw [/ $w 2.0]", "set hl [/ $l 2.0]", f"box grow n ${{{names[across]}}}um",
              f"box grow s ${{{names[across]}}}um", f"box grow e ${{{names[along]}}}um", f"box grow w ${{{names[along]}}}um"]
    missing = [line for line in halves if line not in body]
    if missing:
        raise KitError(f"{tcl_path}: proc {proc} lacks {missing[0]!r}, so its grid for w and l is not known")


def generator_grid_um(tcl_path, proc, magicrc_path, cifout_path):
    """The grid of a MOS generator's w and l: twice Magic's internal grid (the GDS scalefactor, halved by the
    magicrc's scalegrid 1 2), as long as the generator's proc grows its device box by half of w and l each side."""
    check_halves(tcl_path, proc)
    with open(magicrc_path) as f:
        if "scalegrid 1 2" not in [line.strip() for line in f]:
            raise KitError(f"{magicrc_path}: no 'scalegrid 1 2', so Magic's internal grid is not known")
    with open(cifout_path) as f:
        lines = [line.split() for line in f]
    style = next((i for i, words in enumerate(lines) if words == ["style", "gdsii"]), None)
    scale = next((words for words in lines[style + 1:] if words[:1] == ["scalefactor"]), []) if style is not None else []
    if len(scale) < 3 or scale[2] != "nanometers" or not scale[1].isdigit():
        raise KitError(f"{cifout_path}: no 'scalefactor N nanometers' in style gdsii")
    internal_um = int(scale[1]) / 1000 / 2
    return 2 * internal_um
