import json
import os

import pytest

from hayfet.measure import zin
from hayfet.measure.sp import MeasureError

import postscript
from test_measure_sp import grid, write_sp

PREDICTED = {"tt": (40.0, -4.0), "ss_hot": (45.0, -2.0), "ff_cold": (32.0, -5.0)}
TEMPS = {"tt": 27.0, "ss_hot": 85.0, "ff_cold": -40.0}
SUPPLIES = {"tt": 1.8, "ss_hot": 1.62, "ff_cold": 1.98}


def sizes(tmp_path, predicted=PREDICTED):
    record = {"predicted": {c: {"z_in_re_ohm": z[0], "z_in_im_ohm": z[1]} for c, z in predicted.items()},
              "corner_temp_c": TEMPS, "corner_vdd_v": SUPPLIES}
    path = tmp_path / "lna_sizes.json"
    path.write_text(json.dumps(record))
    return path


def gamma(z_ohm):
    return (z_ohm - 50.0) / (z_ohm + 50.0)


def sp_file(tmp_path, z_ohm, freqs=None):
    freqs = freqs or grid(3.1e9, 5e9, 39)
    path = tmp_path / "sp.txt"
    write_sp(path, freqs, [gamma(z_ohm)] * len(freqs), [0.5 + 0j] * len(freqs))
    return path


def env(tmp_path, corner="tt", temp="27", vdd="1.8"):
    return dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner, SIGNOFF_TEMP=temp, SIGNOFF_VDD=vdd)


def test_reads_zin_back_from_s11(tmp_path):
    assert zin.measured_ohm(str(sp_file(tmp_path, complex(37.5, -6.0)))) == pytest.approx(complex(37.5, -6.0))


def test_error_in_both_senses():
    assert zin.error_pct(complex(44, -4), complex(40, -4)) == pytest.approx(10.0 * 40 / abs(complex(40, -4)))
    assert zin.error_pct(complex(36, -4), complex(40, -4)) == pytest.approx(zin.error_pct(complex(44, -4),
                                                                                           complex(40, -4)))


@pytest.mark.parametrize("scale, expected", [(1.0999, 9.99), (1.1001, 10.01)])
def test_prints_the_error_just_either_side_of_ten_percent(tmp_path, scale, expected):
    sp_file(tmp_path, complex(40.0, -4.0) * scale)
    done = postscript.run("hayfet.measure.zin", tmp_path, str(sizes(tmp_path)), env=env(tmp_path))
    assert done.returncode == 0, done.stderr
    assert postscript.printed(done.stdout)["zin_error_pct"] == pytest.approx(expected, abs=1e-2)


def test_without_the_centre_frequency_it_fails(tmp_path):
    path = sp_file(tmp_path, 50.0, grid(3.1e9, 5e9, 40))
    with pytest.raises(MeasureError, match="0 points at 4.05 GHz"):
        zin.measured_ohm(str(path))


def test_other_temperature_prints_no_figure(tmp_path):
    sp_file(tmp_path, 40.0)
    done = postscript.run("hayfet.measure.zin", tmp_path, str(sizes(tmp_path)), env=env(tmp_path, "ss_hot", "-40"))
    assert done.returncode == 0
    assert postscript.printed(done.stdout) == {}


@pytest.mark.parametrize("predicted, message", [({"tt": ("x", 1.0)}, "not two numbers"),
                                                ({"tt": (-1.0, 0.0)}, "real part"),
                                                ({"ss_hot": (40.0, 0.0)}, "no prediction at corner 'tt'")])
def test_garbled_prediction_fails(tmp_path, predicted, message):
    with pytest.raises(MeasureError, match=message):
        zin.predicted_ohm(str(sizes(tmp_path, predicted)), "tt")


def test_missing_inputs_fail(tmp_path):
    done = postscript.run("hayfet.measure.zin", tmp_path, str(tmp_path / "none.json"), env=env(tmp_path))
    assert done.returncode == 1
    sp_file(tmp_path, 40.0)
    done = postscript.run("hayfet.measure.zin", tmp_path, str(tmp_path / "none.json"), env=env(tmp_path))
    assert done.returncode == 1 and "no such file" in done.stderr


@pytest.mark.parametrize("corner, temp, vdd, reason", [("ss_cold", "-40", "1.62", "predicts only at"),
                                                       ("ss_hot", "85", "1.8", "predicted only at 1.62 V")])
def test_a_run_the_sizing_does_not_predict_prints_no_figure(tmp_path, corner, temp, vdd, reason):
    sp_file(tmp_path, 40.0)
    done = postscript.run("hayfet.measure.zin", tmp_path, str(sizes(tmp_path)), env=env(tmp_path, corner, temp, vdd))
    assert done.returncode == 0, done.stderr
    assert postscript.printed(done.stdout) == {}
    assert reason in done.stderr
