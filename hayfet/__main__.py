import argparse
import os
import sys

from hayfet import kits, spiral_model
from hayfet.prims import cascode, guard_ring, mim_array, mirror, rf_mos, spiral


def make_instance(kit, cell_name, build_dir):
    """Draws one instance of the kit's INSTANCES table; returns (layout, cell, subcircuit text)."""
    if cell_name not in kit.INSTANCES:
        raise KeyError(f"kit {kit.NAME} has no instance {cell_name!r}: {', '.join(sorted(kit.INSTANCES))}")
    sizes = dict(kit.INSTANCES[cell_name])
    prim = sizes.pop("prim")
    if prim == "rf_mos":
        return rf_mos.rf_mos(kit, sizes["kind"], sizes["w_um"], sizes["l_um"], sizes["fingers"], build_dir,
                             name=cell_name)
    if prim == "cascode":
        return cascode.cascode(kit, sizes["w_um"], sizes["l_um"], sizes["fingers"], build_dir, name=cell_name)
    if prim == "spiral":
        return spiral.spiral(kit, sizes["turns"], sizes["w_um"], sizes["s_um"], sizes["d_um"], build_dir,
                             name=cell_name)
    if prim == "guard_ring":
        return guard_ring.guard_ring(kit, sizes["inner_w_um"], sizes["inner_h_um"], sizes["kind"], name=cell_name)
    if prim == "mim_array":
        return mim_array.mim_array(kit, sizes["rows"], sizes["columns"], sizes["side_um"], build_dir, name=cell_name,
                                   damp_ohm=sizes.get("damp_ohm"))
    if prim == "mirror":
        return mirror.mirror(kit, sizes["kind"], sizes["n"], sizes["w_um"], sizes["l_um"], build_dir,
                             unit_fingers=sizes["unit_fingers"], name=cell_name)
    raise KeyError(f"unknown primitive {prim!r}")


def build(kit_name, cell_name, out_root):
    kit = kits.load(kit_name)
    build_dir = os.path.join(out_root, kit_name)
    os.makedirs(build_dir, exist_ok=True)
    layout, cell, text = make_instance(kit, cell_name, build_dir)
    gds = os.path.join(build_dir, f"{cell_name}.gds")
    layout.write(gds)
    with open(os.path.join(build_dir, f"{cell_name}.model.spice"), "w") as f:
        f.write(f"* {cell_name} on {kit_name}: written by python -m hayfet build\n" + text)
    if kit.INSTANCES[cell_name]["prim"] == "spiral" and kit.SPIRAL["lvs"] == "inductor":
        # The simulated netlist of a spiral that LVS sees as the kit's inductor device, and that device's model.
        record = spiral_model.read_spiral(os.path.join(build_dir, f"{cell_name}.json"))
        device_line = "X" + text.splitlines()[1]
        with open(os.path.join(build_dir, f"{cell_name}.extracted.spice"), "w") as f:
            f.write(spiral_model.own_extracted(kit, record, device_line))
        with open(os.path.join(build_dir, f"{kit.SPIRAL['device']}.spice"), "w") as f:
            f.write(spiral_model.device_subckt(kit, shunt_in_netlist=True))
    return gds


def sizes_tcl(kit_name):
    """One Tcl line per size, read by the kit's xschem schematics through tcleval()."""
    kit = kits.load(kit_name)
    lines = [f"# Written by python -m hayfet sizes {kit_name}: the instances' sizes, for xschem."]
    for cell_name, sizes in sorted(kit.INSTANCES.items()):
        for key, value in sorted(sizes.items()):
            if key == "prim":
                continue
            lines.append(f"set hayfet({cell_name}.{key}) {value}")
        if "w_um" in sizes and "fingers" in sizes:
            lines.append(f"set hayfet({cell_name}.w_total_um) {sizes['w_um'] * sizes['fingers']:g}")
        if sizes.get("prim") == "spiral":
            inner = spiral.check_sizes(kit, sizes["turns"], sizes["w_um"], sizes["s_um"], sizes["d_um"])
            lines.append(f"set hayfet({cell_name}.inner_um) {inner:g}")
            if "res_len_um" in kit.SPIRAL:
                lines.append(f"set hayfet({cell_name}.res_len_um) {kit.SPIRAL['res_len_um']:g}")
        if sizes.get("prim") == "mim_array":
            for key, value in mim_array.schematic_sizes(kit, sizes).items():
                lines.append(f"set hayfet({cell_name}.{key}) {value:g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hayfet")
    sub = parser.add_subparsers(dest="command", required=True)
    p_build = sub.add_parser("build")
    p_build.add_argument("kit")
    p_build.add_argument("cell")
    p_build.add_argument("--out", default="build")
    p_sizes = sub.add_parser("sizes")
    p_sizes.add_argument("kit")
    p_sizes.add_argument("--out", default="build")
    p_cells = sub.add_parser("cells")
    p_cells.add_argument("kit")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            print(build(args.kit, args.cell, args.out))
        elif args.command == "sizes":
            path = os.path.join(args.out, args.kit, "sizes.tcl")
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as f:
                f.write(sizes_tcl(args.kit))
            print(path)
        else:
            print("\n".join(sorted(kits.load(args.kit).INSTANCES)))
    except (ValueError, KeyError, RuntimeError) as error:
        print(f"hayfet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
