"""Magic's device generators in batch: one Magic process per cell, its Tcl kept in build/KIT/magic/."""

import os
import subprocess

import klayout.db as db

# A generator that hangs is killed and the build fails; a normal cell takes a few seconds.
TIMEOUT_S = 300


class MagicError(RuntimeError):
    """Magic failed, hung, or wrote no layout."""


def tcl_value(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def generator_tcl(cell_name, generator, params, gds_path):
    """The Tcl that draws one generator instance in a cell of its own and writes it as GDS."""
    words = " ".join(f"{k} {tcl_value(v)}" for k, v in params.items())
    return "\n".join([
        f"# Written by hayfet.magic: one instance of {generator} in cell {cell_name}.",
        f"load {cell_name} -silent",
        "box values 0 0 0 0",
        f"magic::gencell {generator} xdevice {words}",
        "select top cell",
        f"gds write {gds_path}",
        "quit -noprompt",
        "",
    ])


def run_generator(kit, cell_name, generator, params, build_dir):
    """Runs Magic on the kit's magicrc to draw one device; returns the path of the GDS it wrote."""
    work = os.path.join(build_dir, "magic")
    os.makedirs(work, exist_ok=True)
    gds_path = os.path.join(work, f"{cell_name}.gds")
    tcl_path = os.path.join(work, f"{cell_name}.tcl")
    if os.path.exists(gds_path):
        os.remove(gds_path)
    with open(tcl_path, "w") as f:
        f.write(generator_tcl(cell_name, generator, params, os.path.basename(gds_path)))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", kit.MAGICRC, os.path.basename(tcl_path)]
    try:
        done = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise MagicError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic ran over {TIMEOUT_S} s on {tcl_path}") from error
    with open(os.path.join(work, f"{cell_name}.log"), "w") as f:
        f.write(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if line.startswith("Error") or "invalid command" in line or "can't read" in line]
    if done.returncode != 0 or errors or not os.path.exists(gds_path):
        raise MagicError(f"magic failed on {tcl_path} (exit {done.returncode}): {'; '.join(errors[:3])}")
    return gds_path


def read_flat(gds_path, target_cell):
    """Copies the generator's cell, flattened, into `target_cell` (layers matched by number)."""
    source = db.Layout()
    source.read(gds_path)
    top = source.top_cell()
    top.flatten(-1, True)
    target_cell.copy_tree(top)
