import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "production_test.py"
GENERATOR = ROOT / "tools" / "production_vectors.py"
CASES = ROOT / "tests" / "cases" / "production"
NOMINAL = CASES / "nominal.vec"

_spec = importlib.util.spec_from_file_location("production_test", SCRIPT)
production = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(production)

SINGLE_THREAD = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")


# HELPERS

def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=SINGLE_THREAD)


# Time crowded around every step, as the simulator leaves it
def time_grid(stop, steps):
    grid = [np.linspace(0, stop, int(stop / 10e-6) + 1)]
    for step in steps:
        grid.append(step + np.geomspace(1e-9, 200e-6, 60))
    return np.unique(np.concatenate(grid))


def settled_step(time, start, height, tau=20e-6):
    elapsed = np.clip(time - start, 0, None)
    return height * (1 - np.exp(-elapsed / tau))


# Output and supply current of a channel whose injected gain is ratio_wb or ratio_lp (out over
# atb step / 100), drawing idd_wb and idd_lp, on the nominal vectors' timing.
def synthetic_table(vectors, steps, ratio_wb, ratio_lp, idd_wb, idd_lp):
    time = time_grid(vectors.stop, [step.drive.time for step in steps])
    out = np.full_like(time, 0.9075)
    for step in steps:
        ratio = ratio_wb if production.wide_band(vectors, step.drive.time) else ratio_lp
        out += settled_step(time, step.drive.time, ratio * step.size / 100)
    wide = np.array([production.wide_band(vectors, moment) for moment in time])
    current = np.where(wide, idd_wb, idd_lp)
    atb = np.full_like(time, 0.9)
    return np.column_stack([time, out, current, atb])


def nominal_readings(ratio_wb=-100.0, ratio_lp=-98.0, idd_wb=43e-6, idd_lp=18e-6):
    vectors = production.read_vectors(NOMINAL)
    supply, steps = production.plan(vectors)
    limits = production.read_limits(ROOT / "signoff/biopreamp.limits.toml", production.FIGURES)
    table = synthetic_table(vectors, steps, ratio_wb, ratio_lp, idd_wb, idd_lp)
    return production.take_readings(vectors, table, supply, steps, limits, 27.0), limits, vectors


def by_row(readings, row):
    return [reading for reading in readings if reading.row == row]


# KNOWN ANSWERS

def test_injected_ratio_of_a_known_inverting_step():
    time = time_grid(10e-3, [5e-3])
    out = 0.9 + settled_step(time, 5e-3, -0.05)
    ratio = production.injected_ratio(time, out, (4e-3, 5e-3), (6e-3, 7e-3), 0.05)
    assert ratio == pytest.approx(-100, abs=0.01)
    assert production.ratio_db(ratio) == pytest.approx(40.0, abs=0.001)


def test_injected_ratio_of_a_downward_atb_step():
    time = time_grid(10e-3, [5e-3])
    out = 0.9 + settled_step(time, 5e-3, 0.02)
    ratio = production.injected_ratio(time, out, (4e-3, 5e-3), (6e-3, 7e-3), -0.02)
    assert ratio == pytest.approx(-100, abs=0.01)


def test_injected_ratio_keeps_the_sign_of_a_swapped_step():
    time = time_grid(10e-3, [5e-3])
    out = 0.9 + settled_step(time, 5e-3, 0.05)
    ratio = production.injected_ratio(time, out, (4e-3, 5e-3), (6e-3, 7e-3), 0.05)
    assert ratio == pytest.approx(100, abs=0.01)


def test_supply_current_of_a_known_level():
    time = time_grid(4e-3, [1e-3])
    current = 43e-6 + 2e-6 * np.sin(2 * np.pi * 10e3 * time)
    current[time < 1e-3] = 1e-3
    assert production.supply_current(time, current, (2e-3, 3e-3)) == pytest.approx(43e-6, rel=1e-4)


def test_nominal_windows_read_known_gains_and_currents():
    readings, _, _ = nominal_readings()
    assert [reading.value for reading in by_row(readings, "idd_wb")] == pytest.approx([43.0], abs=1e-4)
    assert [reading.value for reading in by_row(readings, "idd_lp")] == pytest.approx([18.0], abs=1e-4)
    assert [reading.value for reading in by_row(readings, "gain_wb")] == pytest.approx([40.0, 40.0], abs=0.005)
    lowpower = 20 * math.log10(98)
    assert [reading.value for reading in by_row(readings, "gain_lp")] == pytest.approx([lowpower] * 2, abs=0.005)
    assert all(reading.valid for reading in readings)


def test_doubled_gain_fails():
    readings, limits, _ = nominal_readings(ratio_wb=-200.0)
    gain = production.worst(by_row(readings, "gain_wb"), limits["gain_wb"])
    assert gain.value == pytest.approx(46.02, abs=0.01)
    assert not production.passes(gain, limits["gain_wb"])


def test_swapped_sign_fails(capsys):
    readings, limits, vectors = nominal_readings(ratio_lp=100.0)
    gain = production.worst(by_row(readings, "gain_lp"), limits["gain_lp"])
    assert gain.value == pytest.approx(40.0, abs=0.005)
    assert not gain.valid
    assert not production.passes(gain, limits["gain_lp"])
    assert production.report(vectors, readings, limits, "tt", 27.0, 0.0) == 1
    assert "PRODUCTION TEST FAIL" in capsys.readouterr().out


def test_nominal_readings_pass(capsys):
    readings, limits, vectors = nominal_readings()
    assert production.report(vectors, readings, limits, "tt", 27.0, 0.0) == 0
    assert "PRODUCTION TEST PASS" in capsys.readouterr().out


# WORST OF SEVERAL

def reading(row, value, valid=True):
    return production.Reading(row, value, "", valid)


@pytest.mark.parametrize("values", [(39.8, 40.3), (40.3, 39.8)])
def test_worst_gain_is_nearest_its_limit(values):
    limit = production.Limit("gain_wb", 39.5, 40.5, "dB", {})
    assert production.worst([reading("gain_wb", value) for value in values], limit).value == 40.3


@pytest.mark.parametrize("values", [(40.0, 45.0), (45.0, 40.0)])
def test_worst_current_is_the_highest(values):
    limit = production.Limit("idd_wb", None, 120, "uA", {})
    assert production.worst([reading("idd_wb", value) for value in values], limit).value == 45.0


@pytest.mark.parametrize("first_valid", [True, False])
def test_worst_gain_prefers_a_wrong_sign(first_valid):
    limit = production.Limit("gain_wb", 39.5, 40.5, "dB", {})
    readings = [reading("gain_wb", 40.0, first_valid), reading("gain_wb", 40.4, not first_valid)]
    assert not production.worst(readings, limit).valid


def test_negative_current_fails_a_lone_maximum():
    limit = production.Limit("idd_wb", None, 120, "uA", {})
    assert not production.passes(reading("idd_wb", -43.0), limit)
    assert production.passes(reading("idd_wb", 43.0), limit)


# VECTOR FILES

def test_nominal_vectors_match_their_generator(tmp_path):
    fresh = tmp_path / "nominal.vec"
    subprocess.run([sys.executable, str(GENERATOR), str(fresh)], check=True)
    assert fresh.read_text() == NOMINAL.read_text()


@pytest.mark.parametrize("name, message", [
    ("missing.vec", "no such vector file"),
    ("empty.vec", "no vectors"),
    ("unknown_pin.vec", "unknown pin 'vref'"),
    ("unsorted.vec", "must be sorted by time"),
    ("unparsed.vec", "a line is TIME PIN LEVEL"),
    ("level_range.vec", "outside 0 to 2 V"),
])
def test_bad_vector_file_exits_2(name, message, tmp_path):
    result = run_cli(CASES / name, "--out", tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


def test_short_reset_cannot_be_measured(tmp_path):
    text = NOMINAL.read_text()
    assert text.count("105.44e-3     rst_n      1.8") == 1
    vectors = tmp_path / "short_reset.vec"
    vectors.write_text(text.replace("105.44e-3     rst_n      1.8", "105.33e-3     rst_n      1.8"))
    result = run_cli(vectors, "--out", tmp_path / "run")
    assert result.returncode == 2
    assert "the channel needs 200 us" in result.stderr


def test_failed_simulator_exits_2(tmp_path):
    result = run_cli(NOMINAL, "--register", NOMINAL, "--ngspice", "false", "--out", tmp_path)
    assert result.returncode == 2
    assert "ngspice failed" in result.stderr


# TRANSISTOR CHANNEL

def test_nominal_vectors_pass_on_the_channel_at_tt(tmp_path):
    result = run_cli(NOMINAL, "--corner", "tt", "--out", tmp_path)
    assert result.returncode == 0, result.stderr + result.stdout
    verdicts = [line.split()[-1] for line in result.stdout.splitlines() if line.split()[:1] in
                (["gain_wb"], ["gain_lp"], ["idd_wb"], ["idd_lp"]) and line.split()[-1] in ("PASS", "FAIL")]
    assert verdicts == ["PASS"] * 4
    assert "PRODUCTION TEST PASS" in result.stdout
