import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hayfet.measure import operating_point as op
from hayfet.measure.sp import MeasureError

import postscript

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOUND_OP = CASES / "operating_point_ihp_ff_cold_17_op.txt"
DIVERGED_SP = CASES / "operating_point_ihp_ff_cold_17_sp.txt"
SOUND_OFF = CASES / "operating_point_ihp_ff_cold_85_off.txt"
# idd_ma_tt of the IHP sizing that the three cases were run with
DESIGN_MA = 7.256072273452486


def record(path=SOUND_OP):
    return op.read_record(str(path))


def with_values(changes, path=SOUND_OP, plot=None):
    found_plot, values = record(path)
    values = dict(values)
    for name, value in changes.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    return plot or found_plot, values


def write_record(path, plot, values):
    lines = [f"plot = {plot}"] + [f"{name} = {value!r}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def post(work, *args, env=None):
    return postscript.run("hayfet.measure.operating_point", work, *args, env=env)


def sizes_file(tmp_path, text):
    path = tmp_path / "lna_sizes.json"
    path.write_text(text)
    return path


# sound cases

def test_sound_op_passes():
    found = op.check(*record(), "op", DESIGN_MA)
    assert found["idd_ma"] == pytest.approx(7.9999232004)
    assert found["vdd_v"] == pytest.approx(1.32)
    assert found["window_ma"] == pytest.approx((DESIGN_MA / 2, DESIGN_MA * 1.5))


def test_only_the_cells_own_nets_are_nodes():
    nodes = op.cell_nodes(record()[1])
    assert set(op.BIAS_NODES) <= set(nodes)
    assert set(nodes) - set(op.BIAS_NODES) == {"enb"}


def test_sound_off_passes_without_a_window():
    found = op.check(*record(SOUND_OFF), "off")
    assert "window_ma" not in found
    assert found["idd_ma"] == pytest.approx(6.125014e-04, rel=1e-6)


# the current window, just past each edge

@pytest.mark.parametrize("factor, passes", [
    (0.5 * (1 + 1e-4), True),
    (0.5 * (1 - 1e-4), False),
    (1.5 * (1 - 1e-4), True),
    (1.5 * (1 + 1e-4), False),
])
def test_window_edges(factor, passes):
    plot, values = with_values({"vdd#branch": -DESIGN_MA * factor / 1000})
    if passes:
        assert op.check(plot, values, "op", DESIGN_MA)["idd_ma"] == pytest.approx(DESIGN_MA * factor)
    else:
        with pytest.raises(MeasureError, match="supply current .* mA outside 3.628 to 10.88 mA"):
            op.check(plot, values, "op", DESIGN_MA)


def test_no_window_on_the_off_bench():
    plot, values = with_values({"vdd#branch": -1e-3}, path=SOUND_OFF)
    assert op.check(plot, values, "off")["idd_ma"] == pytest.approx(1.0)


def test_enabled_bench_without_a_design_current_fails():
    with pytest.raises(MeasureError, match="needs the design's current"):
        op.check(*record(), "op")


# the rails, just past each

@pytest.mark.parametrize("node", ["g2", "vb2", "st1"])
@pytest.mark.parametrize("offset_v, passes", [
    (-0.999e-3, True),
    (-1.001e-3, False),
])
def test_just_below_ground(node, offset_v, passes):
    plot, values = with_values({f"xdut.{node}": offset_v})
    if passes:
        op.check(plot, values, "op", DESIGN_MA)
    else:
        with pytest.raises(MeasureError, match=rf"outside the rails .*{node} -0.001001 V"):
            op.check(plot, values, "op", DESIGN_MA)


@pytest.mark.parametrize("node", ["n1", "n2", "vp1"])
@pytest.mark.parametrize("offset_v, passes", [
    (0.999e-3, True),
    (1.001e-3, False),
])
def test_just_above_the_supply(node, offset_v, passes):
    plot, values = with_values({f"xdut.{node}": 1.32 + offset_v})
    if passes:
        op.check(plot, values, "op", DESIGN_MA)
    else:
        with pytest.raises(MeasureError, match=rf"outside the rails .*{node} 1.321 V"):
            op.check(plot, values, "op", DESIGN_MA)


def test_off_bench_holds_the_rails():
    plot, values = with_values({"xdut.g1": -0.5}, path=SOUND_OFF)
    with pytest.raises(MeasureError, match="g1 -0.5 V"):
        op.check(plot, values, "off")


def test_a_net_beyond_the_bias_list_is_held_too():
    plot, values = with_values({"xdut.enb": -0.2})
    with pytest.raises(MeasureError, match="enb -0.2 V"):
        op.check(plot, values, "op", DESIGN_MA)


def test_device_internal_nodes_are_not_held():
    plot, values = with_values({"n.xdut.xmm2.nsg13_lv_nmos#gp": -5.0, "xdut.xlld1.n1": 9.0})
    op.check(plot, values, "op", DESIGN_MA)


@pytest.mark.parametrize("low, high", [("g1", "n2"), ("n2", "g1")])
def test_both_nodes_out_named_and_extremes_in_either_order(low, high):
    plot, values = with_values({f"xdut.{low}": -0.3, f"xdut.{high}": 2.0})
    with pytest.raises(MeasureError) as error:
        op.check(plot, values, "op", DESIGN_MA)
    assert f"{low} -0.3 V" in str(error.value) and f"{high} 2 V" in str(error.value)

    plot, values = with_values({f"xdut.{low}": 1e-9, f"xdut.{high}": 1.319})
    found = op.check(plot, values, "op", DESIGN_MA)
    assert (found["least_v"], found["greatest_v"]) == (1e-9, 1.319)


# the analysis's own plot

@pytest.mark.parametrize("bench, plot", [
    ("sp", "Operating Point"),
    ("noise", "Operating Point"),
    ("sp", "NOISE Operating Point"),
    ("op", "AC Operating Point"),
])
def test_another_analysis_plot_fails(bench, plot):
    with pytest.raises(MeasureError, match="the record holds plot"):
        op.check(plot, record()[1], bench, DESIGN_MA)


def test_unknown_bench_fails():
    with pytest.raises(MeasureError, match="no bench 'nobench'"):
        op.check(*record(), "nobench", DESIGN_MA)


# missing values

@pytest.mark.parametrize("node", op.BIAS_NODES)
def test_missing_bias_node_fails(node):
    plot, values = with_values({f"xdut.{node}": None})
    with pytest.raises(MeasureError, match=rf"no value for {node} in the record"):
        op.check(plot, values, "op", DESIGN_MA)


@pytest.mark.parametrize("name", ["vdd", "vdd#branch"])
def test_missing_supply_fails(name):
    plot, values = with_values({name: None})
    with pytest.raises(MeasureError, match=f"no {name} in the record"):
        op.check(plot, values, "op", DESIGN_MA)


def test_dead_supply_fails():
    plot, values = with_values({"vdd": 0.0})
    with pytest.raises(MeasureError, match="the supply reads 0 V"):
        op.check(plot, values, "op", DESIGN_MA)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        op.read_record(str(tmp_path / op.RECORD))


# garbled records

def spoiled(tmp_path, old, new):
    text = SOUND_OP.read_text()
    assert old in text
    path = tmp_path / op.RECORD
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, reason", [
    ("xdut.g2 = 6.4079738210e-01", "xdut.g2 = 6.40797x", "not a number"),
    ("xdut.g2 = 6.4079738210e-01", "xdut.g2 = nan", "NaN or infinity"),
    ("xdut.g2 = 6.4079738210e-01", "xdut.g2 = inf", "NaN or infinity"),
    ("xdut.g2 = 6.4079738210e-01", "xdut.g2 6.4079738210e-01", "not 'vector = value'"),
    ("xdut.g2 = 6.4079738210e-01", "xdut.g2 =", "not 'vector = value'"),
    ("xdut.g2 = 6.4079738210e-01", "xdut.g2 = 6.4079738210e-01\nxdut.g2 = 6.4e-01", "xdut.g2 given twice"),
    ("xdut.g2 = 6.4079738210e-01", "Index   v-sweep   xdut.g2", "not 'vector = value'"),
    ("plot = Operating Point", "Operating Point", "the first line must be 'plot = NAME'"),
    ("plot = Operating Point", "plot = ", "the first line must be 'plot = NAME'"),
])
def test_garbled_record_fails(tmp_path, old, new, reason):
    with pytest.raises(MeasureError, match=re.escape(reason)):
        op.read_record(str(spoiled(tmp_path, old, new)))


def test_empty_record_fails(tmp_path):
    path = tmp_path / op.RECORD
    path.write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        op.read_record(str(path))


def test_plot_name_alone_fails(tmp_path):
    path = tmp_path / op.RECORD
    path.write_text("plot = Operating Point\n")
    with pytest.raises(MeasureError, match="a plot name and no values"):
        op.read_record(str(path))


def test_record_of_a_swept_plot_fails(tmp_path):
    path = tmp_path / op.RECORD
    path.write_text("plot = AC Operating Point\n"
                    "Index   frequency            s_1_1\n"
                    "0       3.100000e+09,  0.000000e+00   2.000000e-01, 0.000000e+00\n")
    with pytest.raises(MeasureError, match="not 'vector = value'"):
        op.read_record(str(path))


# the diverged sample

def test_diverged_sample_fails_on_its_sp_bench():
    plot, values = record(DIVERGED_SP)
    assert plot == "AC Operating Point"
    assert -1000 * values["vdd#branch"] == pytest.approx(356.2656469)
    assert values["xdut.vb2"] == pytest.approx(-9.239590409)
    assert values["xdut.g2"] == pytest.approx(-4.679878764e15)
    with pytest.raises(MeasureError) as error:
        op.check(plot, values, "sp", DESIGN_MA)
    message = str(error.value)
    assert "supply current 356.266 mA outside 3.628 to 10.88 mA" in message
    assert "g2 -4.67988e+15 V" in message and "vb2 -9.23959 V" in message


def test_diverged_figures_fail_each_alone():
    """The window and the rails each catch the diverged sample on their own."""
    plot, values = with_values({"xdut.vb2": 0.64, "xdut.g2": 0.64}, path=DIVERGED_SP)
    with pytest.raises(MeasureError, match="supply current 356.266 mA"):
        op.check(plot, values, "sp", DESIGN_MA)
    plot, values = with_values({"vdd#branch": -8e-3}, path=DIVERGED_SP)
    with pytest.raises(MeasureError, match="outside the rails .*g2 -4.67988e\\+15 V, vb2 -9.23959 V"):
        op.check(plot, values, "sp", DESIGN_MA)


# the sizing's record

def test_design_current_from_the_sizing(tmp_path):
    path = sizes_file(tmp_path, json.dumps({"kit": "nokit", "idd_ma_tt": 7.25}))
    assert op.design_current_ma(str(path)) == 7.25


@pytest.mark.parametrize("text, reason", [
    ("{\"idd_ma_tt\": 7.25", "not JSON"),
    ("{\"idd\": 7.25}", "no number idd_ma_tt"),
    ("{\"idd_ma_tt\": \"7.25\"}", "no number idd_ma_tt"),
    ("{\"idd_ma_tt\": true}", "no number idd_ma_tt"),
    ("[7.25]", "not a sizing record"),
    ("{\"idd_ma_tt\": 0}", "not a positive current"),
    ("{\"idd_ma_tt\": -7.25}", "not a positive current"),
    ("{\"idd_ma_tt\": NaN}", "not a positive current"),
])
def test_bad_sizing_record_fails(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        op.design_current_ma(str(sizes_file(tmp_path, text)))


def test_missing_sizing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        op.design_current_ma(str(tmp_path / "lna_sizes.json"))


# as signoff runs it

def test_post_passes_a_sound_point(tmp_path):
    shutil.copy(SOUND_OP, tmp_path / op.RECORD)
    sizes = sizes_file(tmp_path, json.dumps({"idd_ma_tt": DESIGN_MA}))
    run = post(tmp_path, "op", str(sizes))
    assert run.returncode == 0, run.stderr
    assert run.stdout == ""
    assert "supply current 7.99992 mA (window 3.628 to 10.88 mA)" in run.stderr


def test_post_fails_the_diverged_sample(tmp_path):
    shutil.copy(DIVERGED_SP, tmp_path / op.RECORD)
    sizes = sizes_file(tmp_path, json.dumps({"idd_ma_tt": DESIGN_MA}))
    run = post(tmp_path, "sp", str(sizes))
    assert run.returncode == 1
    assert "356.266 mA" in run.stderr and run.stdout == ""


def test_post_of_an_enabled_bench_needs_the_sizing(tmp_path):
    shutil.copy(SOUND_OP, tmp_path / op.RECORD)
    run = post(tmp_path, "op")
    assert run.returncode == 1
    assert "needs the sizing's record" in run.stderr


def test_post_of_the_off_bench_needs_no_sizing(tmp_path):
    shutil.copy(SOUND_OFF, tmp_path / op.RECORD)
    run = post(tmp_path, "off")
    assert run.returncode == 0, run.stderr


def test_post_without_a_record_fails(tmp_path):
    sizes = sizes_file(tmp_path, json.dumps({"idd_ma_tt": DESIGN_MA}))
    run = post(tmp_path, "op", str(sizes))
    assert run.returncode == 1
    assert "no such file" in run.stderr


def test_post_without_signoff_dir_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    run = subprocess.run(["python3", "-m", "hayfet.measure.operating_point", "off"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "SIGNOFF_DIR is not set" in run.stderr


def test_post_of_an_unknown_bench_fails(tmp_path):
    run = post(tmp_path, "nobench")
    assert run.returncode != 0


# the benches' own control code through ngspice

# stand-in cell: 1-kohm ladder through every bias node, 50 ohm at each port
STAND_IN_LADDER = ("VDD",) + op.BIAS_NODES + ("GND",)
STAND_IN = "\n".join(
    [".subckt lna RFIN RFOUT VDD GND EN"]
    + [f"Rl{k} {a} {b} 1k" for k, (a, b) in enumerate(zip(STAND_IN_LADDER, STAND_IN_LADDER[1:]))]
    + ["Rin RFIN GND 50", "Rthru RFIN RFOUT 100", "Rout RFOUT GND 50", ".ends"])
STAND_IN_MA = 1.2 / (len(STAND_IN_LADDER) - 1)

ELEMENTS = {
    "op": ["Rin in 0 50", "Rout out 0 50"],
    "off": ["Rin in 0 50", "Rout out 0 50"],
    "sp": ["Vport1 in 0 dc 0 ac 1 portnum 1 z0 50", "Vport2 out 0 dc 0 ac 1 portnum 2 z0 50"],
    "noise": ["Vsrc src 0 dc 0 ac 1", "Rsrc src in 50", "Rload out 0 50 noisy=0"],
    "sp_pad": ["Vport1 in 0 dc 0 ac 1 portnum 1 z0 50", "Vport2 out 0 dc 0 ac 1 portnum 2 z0 50", "Cpad in 0 100f"],
}


def bench_control(kit, bench):
    """The .control block of the bench's schematic, as xschem writes it into the deck."""
    text = (ROOT / "xschem" / kit / f"tb_{bench}.sch").read_text()
    found = re.search(r"^\.control\n.*?^\.endc(?=\"\})", text, re.M | re.S)
    assert found, f"tb_{bench}.sch has no .control block"
    return found.group(0).splitlines()


@pytest.mark.parametrize("bench", ["op", "off", "sp", "noise", "sp_pad"])
@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_bench_records_its_own_analysis_point(tmp_path, kit, bench):
    """The supply is moved from 1.0 to 1.2 V just before the bench's analysis, after an op at 1.0 V: the record must
    hold the 1.2 V solution."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the benches' control code cannot run"
    control = bench_control(kit, bench)
    keyword = {"off": "op", "sp_pad": "sp"}.get(bench, bench)
    analysis = next(i for i, line in enumerate(control) if line.split()[:1] == [keyword])
    control[analysis:analysis] = ["op", "alter vdd dc = 1.2"]
    deck = "\n".join([f"* stand-in for the {bench} bench", STAND_IN, "Xdut in out vdd 0 en lna", "Vdd vdd 0 1.0",
                      "Ven en 0 1.0"] + ELEMENTS[bench] + control + [".end"])
    (tmp_path / "run.sp").write_text(deck + "\n")
    run = subprocess.run([exe, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr

    plot, values = op.read_record(str(tmp_path / op.RECORD))
    assert plot == op.PLOTS[bench]
    assert values["vdd"] == pytest.approx(1.2)
    assert -1000 * values["vdd#branch"] == pytest.approx(STAND_IN_MA, rel=1e-3)
    sizes = sizes_file(tmp_path, json.dumps({"idd_ma_tt": STAND_IN_MA}))
    checked = post(tmp_path, bench, str(sizes))
    assert checked.returncode == 0, checked.stderr


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_stab_bench_records_each_of_its_two_analyses(tmp_path, kit):
    """The stab bench runs sp twice, with the bond wire and with it set to 0 H: the supply is moved to 1.2 V before
    the first and to 1.1 V before the second, and each record must hold its own analysis's solution."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the bench's control code cannot run"
    control = bench_control(kit, "stab")
    analyses = [i for i, line in enumerate(control) if line.split()[:1] == ["sp"]]
    assert len(analyses) == 2, control
    control[analyses[1]:analyses[1]] = ["alter vdd dc = 1.1"]
    control[analyses[0]:analyses[0]] = ["op", "alter vdd dc = 1.2"]
    deck = "\n".join(["* stand-in for the stab bench", STAND_IN, "Xdut in out vdd 0 en lna", "Vdd supply 0 1.0",
                      "Lbond supply vdd 1n", "Ven en 0 1.0"] + ELEMENTS["sp"] + control + [".end"])
    (tmp_path / "run.sp").write_text(deck + "\n")
    run = subprocess.run([exe, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr

    sizes = sizes_file(tmp_path, json.dumps({"idd_ma_tt": STAND_IN_MA}))
    for name, vdd_v in (("operating_point.txt", 1.2), ("operating_point_ideal_supply.txt", 1.1)):
        plot, values = op.read_record(str(tmp_path / name))
        assert plot == op.PLOTS["stab"]
        assert values["vdd"] == pytest.approx(vdd_v)
        assert -1000 * values["vdd#branch"] == pytest.approx(STAND_IN_MA * vdd_v / 1.2, rel=1e-3)
        checked = post(tmp_path, "stab", str(sizes), "--file", str(tmp_path / name))
        assert checked.returncode == 0, checked.stderr


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_enable_bench_records_its_held_run(tmp_path, kit):
    """The enable bench runs tran twice, stepped and then held: the supply is moved to 1.2 V before the held run,
    after its reset, and the record must hold that run's first sample, the enable high at the deck's 1.0 V."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the bench's control code cannot run"
    control = bench_control(kit, "enable")
    analyses = [i for i, line in enumerate(control) if line.split()[:1] == ["tran"]]
    assert len(analyses) == 2, control
    control[analyses[1]:analyses[1]] = ["alter vdd dc = 1.2"]
    deck = "\n".join(["* stand-in for the enable bench", STAND_IN, "Xdut in out vdd 0 en lna", ".param vdd=1.0",
                      ".param en_held=0", "Vdd vdd 0 {vdd}",
                      "Ven en 0 pulse({en_held*vdd} {vdd} 10n 98.765432p 98.765432p 1 2)",
                      "Vrf src 0 dc 0 sin(0 6.32456m 4.05g)", "Rsrc src in 50", "Rload out 0 50"]
                     + control + [".end"])
    (tmp_path / "run.sp").write_text(deck + "\n")
    run = subprocess.run([exe, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr

    plot, values = op.read_record(str(tmp_path / op.RECORD))
    assert plot == op.PLOTS["enable"]
    assert values["time"] == 0
    assert values["vdd"] == pytest.approx(1.2)
    assert values["en"] == pytest.approx(1.0)
    assert -1000 * values["vdd#branch"] == pytest.approx(STAND_IN_MA, rel=1e-3)
    sizes = sizes_file(tmp_path, json.dumps({"idd_ma_tt": STAND_IN_MA}))
    checked = post(tmp_path, "enable", str(sizes))
    assert checked.returncode == 0, checked.stderr


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_twotone_bench_records_each_transients_point(tmp_path, kit):
    """The twotone bench runs tran at two levels, with a reset between: the supply is moved to 1.2 V before the
    first and to 1.1 V before the second, and each record must hold its own run's first sample."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the bench's control code cannot run"
    control = bench_control(kit, "twotone")
    analyses = [i for i, line in enumerate(control) if line.split()[:1] == ["tran"]]
    assert len(analyses) == 2, control
    control[analyses[1]:analyses[1]] = ["alter vdd dc = 1.1"]
    control[analyses[0]:analyses[0]] = ["op", "alter vdd dc = 1.2"]
    deck = "\n".join(["* stand-in for the twotone bench", STAND_IN, "Xdut in out vdd 0 en lna", "Vdd vdd 0 1.0",
                      "Ven en 0 1.0", ".param a_v=11.2468m", "V1 src1 0 dc 0 sin(0 {a_v} 4.025g)",
                      "V2 src src1 dc 0 sin(0 {a_v} 4.075g)", "Rsrc src in 50", "Rload out 0 50"]
                     + control + [".end"])
    (tmp_path / "run.sp").write_text(deck + "\n")
    run = subprocess.run([exe, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr

    sizes = sizes_file(tmp_path, json.dumps({"idd_ma_tt": STAND_IN_MA}))
    for name, vdd_v in ((op.RECORD, 1.2), ("operating_point_2.txt", 1.1)):
        plot, values = op.read_record(str(tmp_path / name))
        assert plot == op.PLOTS["twotone"]
        assert values["time"] == 0
        assert values["vdd"] == pytest.approx(vdd_v)
        assert -1000 * values["vdd#branch"] == pytest.approx(STAND_IN_MA * vdd_v / 1.2, rel=1e-3)
        checked = post(tmp_path, "twotone", str(sizes), "--file", str(tmp_path / name))
        assert checked.returncode == 0, checked.stderr
