"""The spiral's inductance, resistance and Q at 4.05 GHz on SKY130, where signoff's extracted netlist can hold the
coil only as its metal-resistor stand-in: a bench given to signoff as `command = ...`.

    python3 -m hayfet.measure.spiral_bench KIT RECORD.json

It takes signoff's extracted netlist ($SIGNOFF_NETLIST), puts the spiral's model for this corner in place of the
stand-in and of Magic's capacitance of the two spiral nets (hayfet.measure.spiral_swap), and runs one ngspice
deck in $SIGNOFF_DIR: 1 A AC into LA with LB and the substrate grounded, so Z = V(LA). It prints
l_nh = Im Z / w, r_ohm = Re Z and q = Im Z / Re Z, and cox_removed_ff, Magic's capacitance that the model
replaced. It exits non-zero when a simulation or a measure fails.
"""

import os
import re
import subprocess
import sys

from hayfet import kits, spiral_model
from hayfet.measure import spiral_swap

F_HZ = 4.05e9
FIGURES = ("l_nh", "r_ohm", "q")


def deck(header, netlist, model_text, cell):
    return "\n".join([
        f"* {cell}: Z at {F_HZ:g} Hz with LB grounded; the model in place of the stand-in (hayfet.measure.spiral_bench)",
        f".include {header}",
        model_text,
        netlist,
        "Iin 0 la dc 0 ac 1",
        f"Xdut la 0 {cell}",
        ".control",
        f"ac lin 1 {F_HZ:g} {F_HZ:g}",
        "let z = v(la)",
        f"let l_nh = imag(z) / (2 * pi * {F_HZ:g}) * 1e9",
        "let r_ohm = real(z)",
        "let q = imag(z) / real(z)",
        "print l_nh r_ohm q",
        ".endc",
        ".end",
        ""])


def parse(output):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
        if match:
            found[name] = float(match.group(1))
    missing = [n for n in FIGURES if n not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    return found


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    kit = kits.load(args[0])
    record = spiral_model.read_spiral(args[1])
    try:
        header, netlist_path, work = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"spiral_bench: {error} is not set: run it from signoff", file=sys.stderr)
        return 1
    with open(netlist_path) as f:
        extracted = f.read()
    model_name = f"{record['cell']}_model_{corner}"
    swapped, _, removed_f = spiral_swap.swap(extracted, record["cell"], kit.SPIRAL["stand_in_model"], model_name)
    model_text = spiral_model.subckt(kit, record, corner, name=model_name)
    path = os.path.join(work, "spiral_bench.sp")
    with open(path, "w") as f:
        f.write(deck(header, swapped, model_text, record["cell"]))
    done = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(work, "spiral_bench.out"), "w") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.M):
        print(f"spiral_bench: ngspice failed on {path}", file=sys.stderr)
        return 1
    figures = parse(done.stdout)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"cox_removed_ff = {removed_f * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
