import json
import os

import pytest

from hayfet.measure import gm1
from hayfet.measure.sp import MeasureError

import postscript

PREDICTED = {"tt": 0.0250, "ss_hot": 0.0200, "ff_cold": 0.0330}
TEMPS = {"tt": 27.0, "ss_hot": 85.0, "ff_cold": -40.0}
SUPPLIES = {"tt": 1.8, "ss_hot": 1.62, "ff_cold": 1.98}


def sizes(tmp_path, table=PREDICTED, temps=TEMPS):
    path = tmp_path / "lna_sizes.json"
    path.write_text(json.dumps({"gm1_corner_s": table, "corner_temp_c": temps, "corner_vdd_v": SUPPLIES}))
    return path


def op_record(tmp_path, text="gm1_ms = 2.525000e+01\n"):
    path = tmp_path / gm1.RECORD
    path.write_text(text)
    return path


def env(tmp_path, corner="tt", temp="27", vdd="1.8"):
    return dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner, SIGNOFF_TEMP=temp, SIGNOFF_VDD=vdd)


def test_error_in_both_senses():
    assert gm1.error_pct(26.25, 25.0) == pytest.approx(5.0)
    assert gm1.error_pct(23.75, 25.0) == pytest.approx(5.0)


def test_reads_the_record(tmp_path):
    assert gm1.read_gm1_ms(str(op_record(tmp_path))) == pytest.approx(25.25)


@pytest.mark.parametrize("text, message", [
    ("", "0 values"),
    ("gm1_ms = 25\ngm1_ms = 26\n", "2 values"),
    ("gm_ms = 25\n", "not 'gm1_ms = value'"),
    ("gm1_ms = abc\n", "not a number"),
    ("gm1_ms = 0\n", "not a positive"),
    ("gm1_ms = nan\n", "not a positive"),
])
def test_garbled_record_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        gm1.read_gm1_ms(str(op_record(tmp_path, text)))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        gm1.read_gm1_ms(str(tmp_path / gm1.RECORD))


def test_prediction_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="no prediction of gm1 at corner 'fs'"):
        gm1.predicted_gm1_ms(str(sizes(tmp_path)), "fs")


@pytest.mark.parametrize("table", [{"tt": "x"}, {"tt": 0.0}, {"tt": True}])
def test_garbled_prediction_fails(tmp_path, table):
    with pytest.raises(MeasureError, match="not a positive"):
        gm1.predicted_gm1_ms(str(sizes(tmp_path, table)), "tt")


@pytest.mark.parametrize("measured, expected", [("2.6249e+01", 4.996), ("2.3749e+01", 5.004)])
def test_prints_the_error_just_either_side_of_five_percent(tmp_path, measured, expected):
    op_record(tmp_path, f"gm1_ms = {measured}\n")
    done = postscript.run("hayfet.measure.gm1", tmp_path, str(sizes(tmp_path)), env=env(tmp_path))
    assert done.returncode == 0, done.stderr
    found = postscript.printed(done.stdout)
    assert found["gm1_predicted_ms"] == pytest.approx(25.0)
    assert found["gm1_error_pct"] == pytest.approx(expected, abs=1e-3)


def test_other_temperature_prints_no_figure(tmp_path):
    op_record(tmp_path)
    done = postscript.run("hayfet.measure.gm1", tmp_path, str(sizes(tmp_path)), env=env(tmp_path, "tt", "85"))
    assert done.returncode == 0, done.stderr
    assert postscript.printed(done.stdout) == {}
    assert "predicted only at 27 C" in done.stderr


def test_without_the_corner_it_fails(tmp_path):
    op_record(tmp_path)
    bare = {k: v for k, v in env(tmp_path).items() if k != "SIGNOFF_CORNER"}
    done = postscript.run("hayfet.measure.gm1", tmp_path, str(sizes(tmp_path)), env=bare)
    assert done.returncode == 1
    assert "SIGNOFF_CORNER" in done.stderr


def test_without_the_record_it_fails(tmp_path):
    done = postscript.run("hayfet.measure.gm1", tmp_path, str(sizes(tmp_path)), env=env(tmp_path))
    assert done.returncode == 1
    assert "no such file" in done.stderr


@pytest.mark.parametrize("corner, temp, vdd, reason", [("ss_cold", "-40", "1.62", "predicts only at"),
                                                       ("ss_hot", "85", "1.8", "predicted only at 1.62 V")])
def test_a_run_the_sizing_does_not_predict_prints_no_figure(tmp_path, corner, temp, vdd, reason):
    op_record(tmp_path)
    done = postscript.run("hayfet.measure.gm1", tmp_path, str(sizes(tmp_path)), env=env(tmp_path, corner, temp, vdd))
    assert done.returncode == 0, done.stderr
    assert postscript.printed(done.stdout) == {}
    assert reason in done.stderr
