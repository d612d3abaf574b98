# Altsen model: known answers for the model and its bench's measurements

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from meas.wrdata import MeasError  # noqa: E402
from model import characterise  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="never: iverilog is required")


def read_params(name):
    values = {}
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split()
            values[key] = float(value)
    return values


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


# ---------------------------------------------------------------- the model in Icarus
def test_known_access_is_the_hand_equation(folder):
    print("model: access with round parameters against the equation worked by hand")
    log = characterise.run_model(folder, CASES / "model_known.params", "access")
    # read of 0: SE at 0.5 ns, then 1.0 ns of sensing, because 40 mV * (1.0 - 0.5 (1 - e^-2)) ns
    # is w_need; then B to Q 0.7 ns; LAT at 1.0 ns plus 0.35 ns is sooner
    by_hand = 0.5 + 1.0 + 0.7
    assert characterise.printed(log, "access_ns", "test") == pytest.approx(by_hand, abs=2e-3)
    assert characterise.printed(log, "read_errors", "test") == 0
    assert characterise.equation_access(read_params("model_known.params")) == pytest.approx(by_hand, abs=1e-6)


def test_access_picks_the_worse_direction_in_both_orders():
    params = read_params("model_known.params")
    sense = 1.0
    slow_fall = dict(params, t_out_fall=0.9, t_out_rise=0.4)
    slow_rise = dict(params, t_out_fall=0.4, t_out_rise=0.9)
    assert characterise.equation_access(slow_fall) == pytest.approx(0.5 + sense + 0.9, abs=1e-6)
    assert characterise.equation_access(slow_rise) == pytest.approx(0.5 + sense + 0.9, abs=1e-6)


def test_known_patterns_read_back(folder):
    print("model: inverse checkerboard and March C- with round parameters")
    log = characterise.run_model(folder, CASES / "model_known.params", "patterns")
    assert characterise.printed(log, "reads", "test") == 64 + 5 * 64
    assert characterise.printed(log, "pattern_errors", "test") == 0


def test_offset_over_the_signal_reads_wrong(folder):
    print("model: an offset larger than the cell current")
    log = characterise.run_model(folder, CASES / "model_offset_over_signal.params", "patterns")
    assert characterise.printed(log, "pattern_errors", "test") > 0


def test_decision_after_lat_closes_reads_unknown(folder):
    print("model: a restore that decides after LAT has closed")
    log = characterise.run_model(folder, CASES / "model_late.params", "access")
    assert characterise.printed(log, "read_errors", "test") == 32


def test_written_parameters_name_their_decks(folder):
    print("model: a parameter file from the bench names each deck and still reads as the hand equation")
    figures = read_params("model_known.params")
    path = folder / "written.params"
    characterise.write_params(path, figures, 0.0, "round values")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    for line in lines[:-1]:
        assert line.split("#")[1].strip() == characterise.DECKS[line.split()[0]]
    log = characterise.run_model(folder, path, "access")
    assert characterise.printed(log, "access_ns", "test") == pytest.approx(0.5 + 1.0 + 0.7, abs=2e-3)


@pytest.mark.parametrize("name", ["model_garbled.params", "model_missing.params", "no_such.params"])
def test_bad_parameter_file_fails(folder, name):
    print(f"model: parameter file {name} must stop the run")
    with pytest.raises(MeasError):
        characterise.run_model(folder, CASES / name, "patterns")


# ---------------------------------------------------------------- the bench's measurements
def sense_waves(path, r_t=500.0, tau=0.5e-9, i_step=50e-6, t_b=1.1e-9, t_out=0.8e-9,
                lat_q=(0.55e-9, 0.45e-9), vdd=1.2, sign=1):
    """A sense.txt with five reads whose figures are known: SO - SOB rises as
    sign * r_t * i (1 - exp(-t / tau)) for a 1 and the opposite for a 0."""
    t = np.arange(0, 40e-9, 5e-12)
    so = np.full_like(t, 0.55)
    sob = np.full_like(t, 0.55)
    b = np.zeros_like(t)
    q = np.zeros_like(t)
    se = np.zeros_like(t)
    lat = np.zeros_like(t)

    def step(start, stop, wave, level):
        ramp = np.clip((t - start) / 0.1e-9, 0, 1) * np.clip((stop - t) / 0.1e-9, 0, 1)
        wave += level * ramp

    q_level = 0.0
    reads = [(1, False), (0, False), (1, False), (0, True), (1, True)]
    for k, (value, late) in enumerate(reads):
        t0 = 8e-9 * k + 4.3e-9
        step(t0, 8e-9 * k + 8.2e-9, se, vdd)
        lat_open = t0 + (2.7e-9 if late else 0)
        step(lat_open, 8e-9 * k + 8.0e-9, lat, vdd)
        inside = (t >= t0 + 0.05e-9) & (t < 8e-9 * k + 8.2e-9)
        direction = sign if value else -sign
        d = direction * r_t * i_step * (1 - np.exp(-(t[inside] - t0 - 0.05e-9) / tau))
        so[inside] += d / 2
        sob[inside] -= d / 2
        if value == 0:
            rise = (t >= t0 + 0.05e-9 + t_b - 0.3e-9) & (t < 8e-9 * k + 8.2e-9)
            b[rise] = np.clip((t[rise] - (t0 + 0.05e-9 + t_b - 0.3e-9)) / 0.6e-9, 0, 1) * vdd
            edge = t0 + 0.05e-9 + t_b + t_out if not late else lat_open + 0.05e-9 + lat_q[1]
        else:
            edge = (t0 + 0.05e-9 + lat_q[0]) if not late else lat_open + 0.05e-9 + lat_q[0]
        target = vdd * value
        after = t >= edge
        q[after] = target
        q_level = target
    header = "time v(xg.so) v(xg.sob) v(xg.xr_b) v(q) v(se) v(lat)"
    np.savetxt(path, np.column_stack([t, so, sob, b, q, se, lat]), header=header, comments="")


def test_sense_figures_known(tmp_path):
    print("model: sense figures from waveforms with a known step response")
    path = tmp_path / "sense.txt"
    sense_waves(path)
    figures = characterise.sense_figures(path, 1.2, 50e-6)
    assert figures["r_t"] == pytest.approx(500.0, rel=0.01)
    assert figures["tau"] == pytest.approx(0.5, abs=0.02)
    expected_need = 500 * 50e-6 * (1.1 - 0.5 * (1 - math.exp(-1.1 / 0.5)))
    assert figures["w_need"] == pytest.approx(expected_need, rel=0.02)
    assert figures["t_out_fall"] == pytest.approx(0.8, abs=0.02)
    assert figures["t_lat_q_rise"] == pytest.approx(0.55, abs=0.02)
    assert figures["t_lat_q_fall"] == pytest.approx(0.45, abs=0.02)
    assert figures["t_out_rise"] == figures["t_lat_q_rise"]


def test_sense_figures_other_polarity(tmp_path):
    path = tmp_path / "sense.txt"
    sense_waves(path, sign=-1)
    assert characterise.sense_figures(path, 1.2, 50e-6)["r_t"] == pytest.approx(500.0, rel=0.01)


def test_sense_figures_twice_as_much_current(tmp_path):
    path = tmp_path / "sense.txt"
    sense_waves(path)
    assert characterise.sense_figures(path, 1.2, 100e-6)["r_t"] == pytest.approx(250.0, rel=0.01)


def test_sense_figures_garbled_fails(tmp_path):
    path = tmp_path / "sense.txt"
    path.write_text("time v(xg.so) v(xg.sob)\n0 0.5 nan-ish\n")
    with pytest.raises(MeasError):
        characterise.sense_figures(path, 1.2, 50e-6)


def test_sense_figures_missing_fails(tmp_path):
    with pytest.raises(MeasError):
        characterise.sense_figures(tmp_path / "sense.txt", 1.2, 50e-6)


# ---------------------------------------------------------------- decks
HEADER = """* ss
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4
"""


def test_control_edges_come_from_the_controller_alone():
    print("model: the control deck simulates the routed controller and no part of the macro's levels")
    deck = ROOT / characterise.DECKS["t_clk_wl"]
    assert {characterise.DECKS[name] for name in characterise.PARAMETERS[:6]} == {str(deck.relative_to(ROOT))}
    lines = deck.read_text().replace("\n+", " ").splitlines()
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert includes == ["build/ctrl/altsen_ctrl.sp"]
    instances = [line.split() for line in lines if line[:1].lower() == "x"]
    subcircuits = {words[-1].lower() for words in instances if "=" not in words[-1]}
    assert "altsen_ctrl" in subcircuits
    assert not subcircuits & {"altsen", "altsen_core", "array", "column"}


def test_mismatch_header():
    text = characterise.mismatch_header(HEADER, 17)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert "res_wcs\n" in text
    assert "seed=17 " in text and "seed=1 " not in text


def test_mismatch_header_without_seed_fails():
    with pytest.raises(MeasError):
        characterise.mismatch_header(HEADER.replace("seed=1 ", ""), 3)


def test_printed_once_and_numeric():
    assert characterise.printed("a = 1.5\nb = 2\n", "a", "test") == 1.5
    with pytest.raises(MeasError):
        characterise.printed("a = 1.5\na = 2\n", "a", "test")
    with pytest.raises(MeasError):
        characterise.printed("a = x\n", "a", "test")
    with pytest.raises(MeasError):
        characterise.printed("b = 1\n", "a", "test")
