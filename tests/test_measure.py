import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases" / "measure"

_spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

# One thread for every child process
SINGLE_THREAD = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

BOLTZMANN = 1.380649e-23
ROOM = 300.15


# HELPERS

def write_table(path, scale, *vectors):
    columns = []
    for vector in vectors:
        vector = np.asarray(vector)
        columns.append(scale)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    lines = [" ".join(f"{value: .9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=SINGLE_THREAD, timeout=60)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def band_pass(freq, f_low, f_high, gain):
    s = 1j * freq
    return gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def exact_corners(f_low, f_high, gain):
    # roots in f^2 where |H| is 3 dB below its peak
    peak = (gain / (1 + f_low / f_high)) ** 2
    level = peak * 10 ** -0.3
    roots = np.roots([level, level * (f_low ** 2 + f_high ** 2) - gain ** 2 * f_high ** 2,
                      level * f_low ** 2 * f_high ** 2])
    return np.sort(np.sqrt(roots.real)), 10 * math.log10(peak)


def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def analytic_margin(dc_loop, pole1, pole2):
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - dc_loop ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    return crossing, margin


def tian_runs(amplifier, r_out, r_top, r_bottom, probe_on_load):
    # Inverting amplifier with output resistance r_out driving the divider
    # r_top over r_bottom, whose tap feeds back to the amplifier input.
    load = r_top + r_bottom
    feedback = amplifier * r_bottom / load
    node = 1 / (1 / load + (1 + feedback) / r_out)
    if probe_on_load:
        v_vinj = 1 / (1 + feedback + r_out / load)
        i_vinj = -v_vinj / load
        i_iinj = node * (1 + feedback) / r_out
    else:
        far = -1 / (1 + feedback + r_out / load)
        v_vinj = far + 1
        i_vinj = far / load
        i_iinj = node / load
    return v_vinj, i_vinj, node, i_iinj


def crossing_margin(loop, low, high):
    def level(freq):
        return abs(loop(np.array([freq]))[0]) - 1

    for _ in range(200):
        middle = math.sqrt(low * high)
        if (level(low) >= 0) == (level(middle) >= 0):
            low = middle
        else:
            high = middle
    freq = math.sqrt(low * high)
    sweep = np.geomspace(1e-3, freq, 20000)
    phase = np.degrees(np.unwrap(np.angle(loop(sweep))))[-1]
    return freq, 180 - abs(phase)


# WRDATA TABLES

def test_read_repeated_scale_real_and_complex(tmp_path):
    scale = np.array([1.0, 10.0, 100.0])
    path = write_table(tmp_path / "t.txt", scale, [1.0, 2.0, 3.0], [1 + 2j, 3 - 4j, -5 + 6j])
    freq, (real, complex_) = measure.read_wrdata(path, "rc")
    assert np.array_equal(freq, scale)
    assert np.array_equal(real, [1.0, 2.0, 3.0])
    assert np.array_equal(complex_, [1 + 2j, 3 - 4j, -5 + 6j])


def test_read_single_scale_with_names(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency v(out) v(out) vm(out)\n"
                    " 1.0 0.5 -0.5 0.7\n"
                    " 2.0 0.25 -0.25 0.35\n")
    freq, (complex_, real) = measure.read_wrdata(path, "cr")
    assert np.array_equal(freq, [1.0, 2.0])
    assert np.array_equal(complex_, [0.5 - 0.5j, 0.25 - 0.25j])
    assert np.array_equal(real, [0.7, 0.35])


def test_read_picks_layout_among_options(tmp_path):
    scale = np.array([1.0, 2.0])
    path = write_table(tmp_path / "t.txt", scale, [3 + 4j, 5 + 0j])
    _, (gain,) = measure.read_wrdata(path, ("r", "c"))
    assert np.array_equal(gain, [3 + 4j, 5 + 0j])


BAD_TABLES = {
    "empty": "",
    "blank": "\n  \n",
    "names_only": " frequency v(out)\n",
    "not_a_number": " 1.0 2.0\n 2.0 abc\n",
    "garbled_first_line": "hello world\n 1.0 2.0\n",
    "ragged": " 1.0 2.0\n 2.0 3.0 4.0\n",
    "nan": " 1.0 2.0\n 2.0 nan\n",
    "infinite": " 1.0 2.0\n 2.0 -inf\n",
    "decreasing_scale": " 2.0 2.0\n 1.0 3.0\n",
    "repeated_scale_point": " 1.0 2.0\n 1.0 3.0\n",
}


@pytest.mark.parametrize("case", sorted(BAD_TABLES))
def test_read_rejects_bad_table(tmp_path, case):
    path = tmp_path / "t.txt"
    path.write_text(BAD_TABLES[case])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, "r")


def test_read_rejects_binary_file(tmp_path):
    path = tmp_path / "t.raw"
    path.write_bytes(b"\x00\xff\xfe binary")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, "r")


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", "r")


def test_read_rejects_wrong_layout(tmp_path):
    scale = np.array([1.0, 2.0])
    path = write_table(tmp_path / "t.txt", scale, [1.0, 2.0], [3.0, 4.0])
    with pytest.raises(measure.MeasureError, match="do not fit"):
        measure.read_wrdata(path, "cccc")


def test_read_rejects_scale_not_repeated(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 1.0 5.0 1.0 6.0\n 2.0 5.0 3.0 6.0\n")
    with pytest.raises(measure.MeasureError, match="does not repeat"):
        measure.read_wrdata(path, "rr")


# BAND EDGES

def test_band_edges_known_corners():
    freq = np.geomspace(1, 1e6, 601)
    (low, high), peak_db = exact_corners(100.0, 10e3, 10.0)
    result = measure.band_edges(freq, band_pass(freq, 100.0, 10e3, 10.0))
    assert result.gain_db == pytest.approx(peak_db, abs=1e-3)
    assert result.f_low_hz == pytest.approx(low, rel=5e-4)
    assert result.f_high_hz == pytest.approx(high, rel=5e-4)
    assert not result.f_low_bounded


def test_band_edges_close_corners_and_magnitude_input():
    freq = np.geomspace(1, 1e5, 2001)
    gain = band_pass(freq, 300.0, 1200.0, 3.0)
    (low, high), peak_db = exact_corners(300.0, 1200.0, 3.0)
    result = measure.band_edges(freq, np.abs(gain))
    assert result.gain_db == pytest.approx(peak_db, abs=1e-4)
    assert result.f_low_hz == pytest.approx(low, rel=1e-4)
    assert result.f_high_hz == pytest.approx(high, rel=1e-4)
    assert result == measure.band_edges(freq, gain)


def test_band_edges_lower_corner_below_sweep():
    freq = np.geomspace(300, 1e6, 400)
    result = measure.band_edges(freq, band_pass(freq, 100.0, 10e3, 10.0))
    assert result.f_low_bounded
    assert result.f_low_hz == 300.0
    assert result.f_high_hz == pytest.approx(exact_corners(100.0, 10e3, 10.0)[0][1], rel=1e-3)


def test_band_edges_no_upper_corner():
    freq = np.geomspace(1, 1e4, 200)
    high_pass = (1j * freq / 100) / (1 + 1j * freq / 100)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.band_edges(freq, high_pass)


# LOOP GAIN

@pytest.mark.parametrize("probe_on_load", [False, True])
def test_tian_loop_gain_two_pole(probe_on_load):
    freq = np.geomspace(1, 1e8, 1401)
    amplifier = two_pole(freq, 1e4, 100.0, 150e3)
    runs = tian_runs(amplifier, 1e3, 8e3, 1e3, probe_on_load)
    loop = measure.tian_loop_gain(*runs)
    np.testing.assert_allclose(loop, amplifier * 1e3 / 10e3, rtol=1e-9)

    crossing, margin = analytic_margin(1e3, 100.0, 150e3)
    result = measure.phase_margin(freq, loop)
    assert result.pm_deg == pytest.approx(margin, abs=0.05)
    assert result.fc_hz == pytest.approx(crossing, rel=2e-3)
    assert len(result.crossings) == 1 and not result.multiple


def test_phase_margin_unstable_loop_is_negative():
    freq = np.geomspace(1, 1e8, 1401)
    s = 1j * freq
    loop = 1e4 / ((1 + s / 10) * (1 + s / 1e4) * (1 + s / 2e4))
    assert measure.phase_margin(freq, loop).pm_deg < -10


def test_phase_margin_ignores_a_turn_below_the_peak():
    freq = np.geomspace(1e-3, 1e8, 2201)
    s = 1j * freq
    clean = 1e3 * (s / 1e-2) / (1 + s / 1e-2) / ((1 + s / 1e3) * (1 + s / 2e6))
    # a whole turn of phase, and a little less gain, between 1 mHz and 0.1 Hz
    turn = np.clip(np.log10(freq / 0.1) / -2, 0, 1) * 2 * np.pi
    wandering = clean * np.where(freq < 0.1, 0.9 * np.exp(1j * turn), 1)
    expected = measure.phase_margin(freq, clean)
    result = measure.phase_margin(freq, wandering)
    assert result.pm_deg == pytest.approx(expected.pm_deg, abs=1e-6)
    assert 40 < result.pm_deg < 80


def test_phase_margin_no_crossing():
    freq = np.geomspace(1, 1e8, 801)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.phase_margin(freq, two_pole(freq, 0.5, 100.0, 1e5))


def band_loop_low_margin_first(freq):
    s = 1j * freq / 10
    return 1e3 * (s / (1 + s)) ** 2 / (1 + 1j * freq / 1e4)


def band_loop_low_margin_last(freq):
    s = 1j * freq / 10
    return 1e3 * (s / (1 + s)) / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e4))


@pytest.mark.parametrize("loop, worst", [(band_loop_low_margin_first, 0),
                                         (band_loop_low_margin_last, 1)])
def test_phase_margin_two_crossings_takes_the_worst(loop, worst):
    freq = np.geomspace(1e-3, 1e8, 2201)
    result = measure.phase_margin(freq, loop(freq))
    assert result.multiple and len(result.crossings) == 2

    expected = [crossing_margin(loop, 1e-3, 10.0), crossing_margin(loop, 10.0, 1e8)]
    for found, (crossing, margin) in zip(result.crossings, expected):
        assert found.freq_hz == pytest.approx(crossing, rel=2e-3)
        assert found.margin_deg == pytest.approx(margin, abs=0.05)
    assert expected[worst][1] < expected[1 - worst][1] - 10
    assert result.pm_deg == pytest.approx(expected[worst][1], abs=0.05)
    assert result.fc_hz == pytest.approx(expected[worst][0], rel=2e-3)


# NOISE

def white_and_flicker(freq, floor=20e-9, corner=10.0):
    return floor * np.sqrt(1 + corner / freq)


def white_and_flicker_uv(f_start, f_stop, floor=20e-9, corner=10.0):
    power = floor ** 2 * ((f_stop - f_start) + corner * math.log(f_stop / f_start))
    return math.sqrt(power) * 1e6


def test_noise_white_and_flicker():
    freq = np.geomspace(0.1, 1e4, 1001)
    value = measure.integrated_noise_uv(freq, white_and_flicker(freq), 0.5, 2000)
    assert value == pytest.approx(white_and_flicker_uv(0.5, 2000), rel=1e-4)


def test_noise_band_edges_between_points_and_squared_input():
    freq = np.geomspace(0.1, 1e4, 1001)
    density = white_and_flicker(freq)
    value = measure.integrated_noise_uv(freq, density ** 2, 0.73, 1234.5, squared=True)
    assert value == pytest.approx(white_and_flicker_uv(0.73, 1234.5), rel=1e-4)


@pytest.mark.parametrize("band", [(0.05, 2000), (0.5, 2e4), (2000, 0.5), (0, 100)])
def test_noise_band_outside_sweep(band):
    freq = np.geomspace(0.1, 1e4, 101)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise_uv(freq, white_and_flicker(freq), *band)


def test_noise_rejects_negative_density():
    freq = np.geomspace(0.1, 1e4, 101)
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.integrated_noise_uv(freq, -white_and_flicker(freq), 1, 10)


def test_top_contributors_in_both_orders():
    pairs = [("m1", 4.0), ("r2", 1.0), ("m3", 9.0), ("m4", 2.0), ("r5", 3.0)]
    expected = [("m3", 9.0), ("m1", 4.0), ("r5", 3.0)]
    assert measure.top_contributors(pairs) == expected
    assert measure.top_contributors(list(reversed(pairs))) == expected
    assert measure.top_contributors(dict(pairs)) == expected
    assert measure.top_contributors([("m1", 1.0), ("m2", 5.0)]) == [("m2", 5.0), ("m1", 1.0)]


@pytest.mark.parametrize("pairs", [[], [("m1", -1.0)], [("m1", float("nan"))]])
def test_top_contributors_rejects(pairs):
    with pytest.raises(measure.MeasureError):
        measure.top_contributors(pairs)


# TRANSIENT SINE GAIN

def uneven_sine(seed=7, stop=5e-3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1e-6, 20e-6, 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    phase = 2 * np.pi * 1e3 * time + 0.3
    vin = 0.9 + 10e-3 * np.sin(phase) + 0.4 * time + generator.normal(0, 20e-6, time.size)
    vout = -0.2 + 1.0 * np.sin(phase - 0.5) - 30 * time + generator.normal(0, 2e-3, time.size)
    return time, vin, vout


def test_fit_sine_recovers_amplitude_and_drift():
    time, vin, _ = uneven_sine()
    fit = measure.fit_sine(time, vin, 1e3)
    assert fit.amplitude == pytest.approx(10e-3, rel=1e-3)
    assert fit.drift == pytest.approx(0.4, rel=0.05)
    assert fit.residual == pytest.approx(20e-6, rel=0.1)


def test_sine_gain_known_amplitudes():
    time, vin, vout = uneven_sine()
    result = measure.sine_gain(time, vin, vout, 1e3)
    assert result.gain_db == pytest.approx(40.0, abs=0.01)
    assert result.residual_out == pytest.approx(2e-3, rel=0.1)
    reverse = measure.sine_gain(time, vout, vin, 1e3)
    assert reverse.gain_db == pytest.approx(-40.0, abs=0.01)


def test_sine_gain_window():
    time, vin, vout = uneven_sine()
    assert measure.sine_gain(time, vin, vout, 1e3, start=1e-3, stop=4e-3).gain_db == \
        pytest.approx(40.0, abs=0.02)
    with pytest.raises(measure.MeasureError, match="at least two"):
        measure.sine_gain(time, vin, vout, 1e3, start=1e-3, stop=2.9e-3)
    with pytest.raises(measure.MeasureError, match="at least two"):
        measure.sine_gain(*uneven_sine(stop=1.5e-3), 1e3)


# CMRR

def test_cmrr_known_and_sign():
    assert measure.cmrr_db(100.0, 0.01) == pytest.approx(80.0)
    assert measure.cmrr_db(-60 + 80j, 0.05j) == pytest.approx(20 * math.log10(100 / 0.05))
    assert measure.cmrr_db(0.01, 100.0) == pytest.approx(-80.0)


@pytest.mark.parametrize("pair", [(100.0, 0.0), (0.0, 1.0), (float("nan"), 1.0)])
def test_cmrr_rejects(pair):
    with pytest.raises(measure.MeasureError):
        measure.cmrr_db(*pair)


# COMMAND LINE

def test_cli_bands_with_name(tmp_path):
    freq = np.geomspace(1, 1e6, 601)
    path = write_table(tmp_path / "ac.txt", freq, band_pass(freq, 100.0, 10e3, 10.0))
    result = run_cli("bands", path, "--name", "wb")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["wb_gain_db", "wb_f_low_hz", "wb_f_high_hz", "wb_f_low_bounded"]
    assert values["wb_f_low_hz"] == pytest.approx(exact_corners(100.0, 10e3, 10.0)[0][0], rel=5e-4)
    assert values["wb_f_low_bounded"] == 0


def test_cli_tian_with_name(tmp_path):
    freq = np.geomspace(1, 1e8, 1401)
    runs = tian_runs(two_pole(freq, 1e4, 100.0, 150e3), 1e3, 8e3, 1e3, False)
    path = write_table(tmp_path / "loop.txt", freq, *runs)
    result = run_cli("tian", path, "--name", "pm_wb")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pm_wb_deg"] == pytest.approx(analytic_margin(1e3, 100.0, 150e3)[1], abs=0.05)
    assert values["pm_wb_multiple"] == 0


@pytest.mark.parametrize("kind, options", [("bands", []), ("tian", []),
                                           ("noise", ["--band", "1", "10"]),
                                           ("sine", ["--freq", "1000"])])
@pytest.mark.parametrize("content", [None, "", " 1.0 2.0\n 2.0 oops\n"])
def test_cli_fails_on_bad_file(tmp_path, kind, options, content):
    path = tmp_path / "table.txt"
    if content is not None:
        path.write_text(content)
    result = run_cli(kind, path, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_cli_fails_on_failed_measurement(tmp_path):
    freq = np.geomspace(1, 1e4, 200)
    path = write_table(tmp_path / "ac.txt", freq, (1j * freq / 100) / (1 + 1j * freq / 100))
    result = run_cli("bands", path)
    assert result.returncode != 0 and result.stdout == ""
    assert "never falls" in result.stderr


# NGSPICE END TO END

@pytest.fixture(scope="module")
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


def simulate(ngspice, deck, workdir):
    run = subprocess.run([ngspice, "-b", str(CASES / deck)], capture_output=True, text=True,
                         cwd=workdir, env=SINGLE_THREAD, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr


def test_ngspice_bands(ngspice, tmp_path):
    simulate(ngspice, "bands_rc.sp", tmp_path)
    result = run_cli("bands", tmp_path / "bands.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    f_low = 1 / (2 * math.pi * 1e3 * 1.5915494e-6)
    f_high = 1 / (2 * math.pi * 1e3 * 15.915494e-9)
    (low, high), peak_db = exact_corners(f_low, f_high, 10.0)
    assert values["gain_db"] == pytest.approx(peak_db, abs=1e-3)
    assert values["f_low_hz"] == pytest.approx(low, rel=1e-3)
    assert values["f_high_hz"] == pytest.approx(high, rel=1e-3)
    assert values["f_low_bounded"] == 0


def test_ngspice_tian(ngspice, tmp_path):
    simulate(ngspice, "tian_twopole.sp", tmp_path)
    result = run_cli("tian", tmp_path / "tian.txt", "--name", "pm_wb")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    pole1 = 1 / (2 * math.pi * 100e3 * 15.915494e-9)
    pole2 = 1 / (2 * math.pi * 100e3 * 10.610330e-12)
    crossing, margin = analytic_margin(1e4 * 1e3 / 10e3, pole1, pole2)
    assert values["pm_wb_deg"] == pytest.approx(margin, abs=1.0)
    assert values["pm_wb_fc_hz"] == pytest.approx(crossing, rel=0.01)
    assert values["pm_wb_crossings"] == 1


def test_ngspice_noise(ngspice, tmp_path):
    simulate(ngspice, "noise_resistor.sp", tmp_path)
    result = run_cli("noise", tmp_path / "noise.txt", "--band", 0.5, 2000, "--name", "noise_wb")
    assert result.returncode == 0, result.stderr
    # the divider halves the signal, so the input sees 4kT(R/2)/(1/2)^2
    expected = math.sqrt(4 * BOLTZMANN * ROOM * 20e3 * 1999.5) * 1e6
    assert figures(result.stdout)["noise_wb_uv"] == pytest.approx(expected, rel=1e-3)


def test_ngspice_sine(ngspice, tmp_path):
    simulate(ngspice, "sine_gain.sp", tmp_path)
    result = run_cli("sine", tmp_path / "sine.txt", "--freq", 1000, "--start", 1e-3)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_db"] == pytest.approx(40 - 10 * math.log10(1.01), abs=0.01)
    assert values["gain_residual_pct"] < 0.1


# DEVICE NOISE TOTALS

NOISE2_PRINT = """inoise_total = 5.0e-06
inoise_total.m.xdut.xamp.xm2a.msky130_fd_pr__pfet_01v8_lvt = 3.0e-06
inoise_total.m.xdut.xamp.xm2a.msky130_fd_pr__pfet_01v8_lvt.1overf = 2.9e-06
inoise_total.m.xdut.xamp.xm2a.msky130_fd_pr__pfet_01v8_lvt.id = 0.5e-06
inoise_total_rjn = 4.0e-06
inoise_total_rjn_thermal = 4.0e-06
inoise_total_r_load = 1.0e-06
onoise_total_rjn = 9.0e-04
"""


def test_device_noise_keeps_devices_not_generators(tmp_path):
    path = tmp_path / "contributors.txt"
    path.write_text(NOISE2_PRINT)
    devices = measure.device_noise(path)
    assert devices == {"m.xdut.xamp.xm2a.msky130_fd_pr__pfet_01v8_lvt": 3.0e-06,
                       "rjn": 4.0e-06, "r_load": 1.0e-06}


def test_cli_noise_ranks_contributors(tmp_path):
    spectrum = tmp_path / "noise.txt"
    freq = np.linspace(0.5, 2000, 400)
    spectrum.write_text("".join(f"{f:.6e} {1e-7:.6e}\n" for f in freq))
    totals = tmp_path / "contributors.txt"
    totals.write_text(NOISE2_PRINT)
    result = run_cli("noise", spectrum, "--contributors", totals)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"noise_uv = {1e-7 * np.sqrt(1999.5) * 1e6:.6g}"
    assert lines[1:4] == ["noise_top1_uv = 4", "noise_top2_uv = 3", "noise_top3_uv = 1"]
    assert lines[4] == "contributor 1: rjn"


@pytest.mark.parametrize("content", ["", "inoise_total = 1e-6\n", "inoise_total.m.x1 = lots\n",
                                     "inoise_total.m.x1 1e-6\n", "inoise_total.m.x1 = nan\n"])
def test_device_noise_rejects(tmp_path, content):
    path = tmp_path / "contributors.txt"
    path.write_text(content)
    with pytest.raises(measure.MeasureError):
        measure.device_noise(path)


# CMRR FROM TWO RUNS

def write_point(path, output, drive=1.0):
    output, drive = complex(output), complex(drive)
    path.write_text(f"5.000000e+01 {output.real:.9e} {output.imag:.9e} {drive.real:.9e} {drive.imag:.9e}\n")


def test_cli_cmrr_known_answer_and_order(tmp_path):
    differential = tmp_path / "dm.txt"
    common = tmp_path / "cm.txt"
    write_point(differential, complex(60.0, 80.0))
    write_point(common, complex(0.0, -0.01))
    result = run_cli("cmrr", differential, common)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["cmrr_db"] == pytest.approx(80.0, abs=1e-6)
    swapped = run_cli("cmrr", common, differential)
    assert figures(swapped.stdout)["cmrr_db"] == pytest.approx(-80.0, abs=1e-6)


def test_cli_cmrr_divides_by_each_drive(tmp_path):
    # 1 V differential against 0.5 V common mode, where the raw outputs alone read 80 dB
    differential = tmp_path / "dm.txt"
    common = tmp_path / "cm.txt"
    write_point(differential, 100.0, 1.0)
    write_point(common, 0.01, 0.5)
    result = run_cli("cmrr", differential, common)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["cmrr_db"] == pytest.approx(20 * math.log10(5000), abs=1e-6)
    write_point(differential, 100.0, 2.0)
    write_point(common, 0.01, 1.0)
    result = run_cli("cmrr", differential, common)
    assert figures(result.stdout)["cmrr_db"] == pytest.approx(20 * math.log10(5000), abs=1e-6)
    write_point(common, 0.01, -1.0)
    result = run_cli("cmrr", differential, common)
    assert figures(result.stdout)["cmrr_db"] == pytest.approx(20 * math.log10(5000), abs=1e-6)


def test_cli_cmrr_rejects_sweep_and_garbage(tmp_path):
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("1 1 0 1 0\n2 1 0 1 0\n")
    good = tmp_path / "good.txt"
    write_point(good, complex(1.0, 0.0))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("50 one 0 1 0\n")
    output_only = tmp_path / "output_only.txt"
    output_only.write_text("50 1 0\n")
    no_drive = tmp_path / "no_drive.txt"
    write_point(no_drive, 1.0, 0.0)
    for pair in ((sweep, good), (good, garbled), (good, tmp_path / "missing.txt"),
                 (good, output_only), (no_drive, good)):
        result = run_cli("cmrr", *pair)
        assert result.returncode != 0
        assert result.stdout == ""


def test_noise_steep_spectrum_on_linear_grid():
    freq = np.arange(0.5, 2000.01, 0.5)
    density = np.sqrt(1e-12 / freq ** 2)
    exact = np.sqrt(1e-12 * (1 / 0.5 - 1 / 2000)) * 1e6
    assert measure.integrated_noise_uv(freq, density, 0.5, 2000) == pytest.approx(exact, rel=1e-6)


# WINDOW MEANS AND STEPS

TRANSIENT_CASES = ROOT / "tests" / "cases" / "transient"


def two_steps():
    # 0.9 V, up 10 mV at 10 ms and down 4 mV at 30 ms, with a 1 kHz ripple and
    # samples crowded after each edge as the simulator leaves them
    coarse = np.arange(0, 40e-3, 20e-6)
    crowded = np.concatenate([edge + np.geomspace(1e-9, 2e-3, 400) for edge in (10e-3, 30e-3)])
    time = np.unique(np.concatenate((coarse, crowded, [40e-3])))
    level = 0.9 + 10e-3 * (time > 10e-3) - 4e-3 * (time > 30e-3)
    settling = np.where(time > 10e-3, -10e-3 * np.exp(-(time - 10e-3) / 200e-6), 0.0)
    return time, level + settling + 1e-3 * np.sin(2 * np.pi * 1e3 * time)


def test_window_mean_weights_by_time():
    time = np.concatenate((np.linspace(0, 1, 11), np.linspace(1.001, 1.1, 500), np.linspace(1.2, 2, 9)))
    ramp = 3.0 + 2.0 * time
    assert measure.window_mean(time, ramp, 0.25, 1.75) == pytest.approx(3.0 + 2.0 * 1.0, abs=1e-12)
    assert measure.window_mean(time, ramp, 0.0, 2.0) == pytest.approx(5.0, abs=1e-12)


def test_step_height_known_answer_and_sign():
    time, out = two_steps()
    up = measure.step_height(time, out, (7.9e-3, 9.9e-3), (18e-3, 20e-3))
    down = measure.step_height(time, out, (27.9e-3, 29.9e-3), (38e-3, 40e-3))
    assert up == pytest.approx(10e-3, abs=1e-7)
    assert down == pytest.approx(-4e-3, abs=1e-7)
    assert measure.ratio_db(down, up) == pytest.approx(20 * math.log10(0.4), abs=1e-4)


@pytest.mark.parametrize("before, after", [((8e-3, 10e-3), (9e-3, 12e-3)),
                                           ((18e-3, 20e-3), (8e-3, 10e-3)),
                                           ((-1e-3, 1e-3), (2e-3, 3e-3)),
                                           ((38e-3, 40e-3), (40e-3, 41e-3)),
                                           ((5e-3, 5e-3), (6e-3, 7e-3))])
def test_step_height_rejects_bad_windows(before, after):
    time, out = two_steps()
    with pytest.raises(measure.MeasureError):
        measure.step_height(time, out, before, after)


def test_window_mean_rejects_sparse_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.window_mean(time, time, 1.2, 1.8)


@pytest.mark.parametrize("top, bottom", [(0.0, 1e-3), (1e-3, 0.0), (float("nan"), 1e-3)])
def test_ratio_db_rejects(top, bottom):
    with pytest.raises(measure.MeasureError):
        measure.ratio_db(top, bottom)


def test_cli_steps_levels_and_ratio(tmp_path):
    time, out = two_steps()
    supply = 35e-6 + 0.0 * time
    path = write_table(tmp_path / "steps.txt", time, supply, out)
    result = run_cli("steps", path, "--column", 2, "--scale", 1e3,
                     "--step", "electrode_mv", 7.9e-3, 9.9e-3, 18e-3, 20e-3,
                     "--step", "test_mv", 27.9e-3, 29.9e-3, 38e-3, 40e-3,
                     "--ratio", "delta_db", "test_mv", "electrode_mv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["electrode_mv", "test_mv", "delta_db"]
    assert values["electrode_mv"] == pytest.approx(10.0, abs=1e-4)
    assert values["test_mv"] == pytest.approx(-4.0, abs=1e-4)
    assert values["delta_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)

    result = run_cli("steps", path, "--scale", 1e6, "--level", "idd_ua", 18e-3, 20e-3)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"idd_ua": pytest.approx(35.0, rel=1e-9)}


def test_cli_steps_single_scale_table_and_magnitude(tmp_path):
    path = tmp_path / "supply.txt"
    rows = "".join(f" {index * 0.1:.1f} 35e-6 -0.85\n" for index in range(11))
    path.write_text(" time idd offset\n" + rows)
    signed = run_cli("steps", path, "--column", 2, "--level", "offset", 0.25, 0.75)
    unsigned = run_cli("steps", path, "--column", 2, "--level", "offset", 0.25, 0.75, "--magnitude")
    assert signed.returncode == 0 and unsigned.returncode == 0, signed.stderr + unsigned.stderr
    assert figures(signed.stdout)["offset"] == pytest.approx(-0.85)
    assert figures(unsigned.stdout)["offset"] == pytest.approx(0.85)


@pytest.mark.parametrize("content", [None, "", " 0.0 1.0\n 1.0 oops\n", " 0.0\n 1.0\n",
                                     " 0.0 1.0\n 1.0 2.0 3.0\n"])
def test_cli_steps_fails_on_bad_file(tmp_path, content):
    path = tmp_path / "steps.txt"
    if content is not None:
        path.write_text(content)
    result = run_cli("steps", path, "--level", "mean", 0.2, 0.8)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


@pytest.mark.parametrize("options", [[],
                                     ["--level", "mean", 0.2],
                                     ["--level", "mean", "early", 0.8],
                                     ["--level", "mean", 0.2, 0.8, "--column", 3],
                                     ["--level", "mean", 0.2, 0.8, "--level", "mean", 0.3, 0.9],
                                     ["--step", "up", 0.1, 0.3, 0.5, 0.9, "--ratio", "r", "up", "down"],
                                     ["--step", "up", 0.1, 0.3, 0.5, 1.5]])
def test_cli_steps_fails_on_bad_options(tmp_path, options):
    time = np.linspace(0, 1, 101)
    path = write_table(tmp_path / "steps.txt", time, time, 2 * time)
    result = run_cli("steps", path, *options)
    assert result.returncode != 0
    assert result.stdout == ""


def test_ngspice_steps(ngspice, tmp_path):
    run = subprocess.run([ngspice, "-b", str(TRANSIENT_CASES / "steps_rc.sp")], capture_output=True,
                         text=True, cwd=tmp_path, env=SINGLE_THREAD, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    result = run_cli("steps", tmp_path / "steps.txt", "--scale", 1e3,
                     "--step", "up_mv", 1e-3, 2e-3, 4e-3, 6e-3,
                     "--step", "down_mv", 5e-3, 6e-3, 8e-3, 10e-3,
                     "--ratio", "down_db", "down_mv", "up_mv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["up_mv"] == pytest.approx(10.0, abs=1e-3)
    assert values["down_mv"] == pytest.approx(-5.0, abs=1e-3)
    assert values["down_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)


# HARMONIC DISTORTION

def sine_record(harmonics=(), shift=0.0, seed=3):
    # 0.5 V at 40 Hz from 10 ms on a 0.9 V baseline, uneven steps as the simulator leaves them;
    # harmonics holds (order, fraction of the fundamental), and the mean settles by shift
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(5e-6, 25e-6, 12000))))
    time = np.append(time[time < 135e-3], 135e-3)
    phase = 2 * np.pi * 40 * (time - 10e-3)
    running = time > 10e-3
    out = 0.9 + np.where(running, 0.5 * np.sin(phase), 0.0)
    for order, fraction in harmonics:
        out += np.where(running, 0.5 * fraction * np.sin(order * phase + 0.7), 0.0)
    out += np.where(running, shift * (1 - np.exp(-(time - 10e-3) / 5e-3)), 0.0)
    return time, out


@pytest.mark.parametrize("harmonics, expected", [((), 0.0),
                                                 (((2, 0.005),), 0.5),
                                                 (((2, 0.010),), 1.0),
                                                 (((2, 0.003), (3, 0.004)), 0.5),
                                                 (((5, 0.005), (6, 0.02)), 0.5)])
def test_thd_known_answer(harmonics, expected):
    time, out = sine_record(harmonics)
    result = measure.fit_harmonics(time, out, 40, 5, 85e-3, 135e-3)
    assert measure.thd_pct(result.amplitudes) == pytest.approx(expected, abs=0.01)
    assert result.amplitudes[0] == pytest.approx(0.5, rel=1e-3)


def test_fit_harmonics_cuts_window_to_whole_periods():
    time, out = sine_record(((2, 0.005),))
    result = measure.fit_harmonics(time, out, 40, 5, 80e-3, 135e-3)
    assert (result.start, result.stop) == pytest.approx((85e-3, 135e-3))
    assert measure.thd_pct(result.amplitudes) == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("start, stop", [(120e-3, 135e-3), (85e-3, 140e-3), (-1e-3, 20e-3)])
def test_fit_harmonics_rejects_windows(start, stop):
    time, out = sine_record()
    with pytest.raises(measure.MeasureError):
        measure.fit_harmonics(time, out, 40, 5, start, stop)


def test_fit_harmonics_rejects_sparse_record():
    time = np.linspace(0, 0.1, 60)
    with pytest.raises(measure.MeasureError, match="cannot resolve"):
        measure.fit_harmonics(time, np.sin(2 * np.pi * 40 * time), 40, 5)


@pytest.mark.parametrize("amplitudes", [[0.0, 1e-3], [0.5], [0.5, float("nan")]])
def test_thd_rejects(amplitudes):
    with pytest.raises(measure.MeasureError):
        measure.thd_pct(amplitudes)


@pytest.mark.parametrize("shift", [-20e-3, 20e-3, -40e-3])
def test_cli_distortion_mean_shift_and_sign(tmp_path, shift):
    time, out = sine_record(((2, 0.005),), shift=shift)
    path = write_table(tmp_path / "linearity.txt", time, out)
    result = run_cli("distortion", path, "--freq", 40, "--start", 85e-3, "--stop", 135e-3,
                     "--baseline", 5e-3, 10e-3)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["thd_pct", "fundamental_v", "mean_shift_mv"]
    assert values["thd_pct"] == pytest.approx(0.5, abs=2e-3)
    assert values["mean_shift_mv"] == pytest.approx(abs(shift) * 1e3, abs=0.01)


@pytest.mark.parametrize("content", [None, "", " 0.0 1.0\n 1.0 oops\n", " 0.0\n 1.0\n"])
def test_cli_distortion_fails_on_bad_file(tmp_path, content):
    path = tmp_path / "linearity.txt"
    if content is not None:
        path.write_text(content)
    result = run_cli("distortion", path, "--freq", 40, "--baseline", 5e-3, 10e-3)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# PULSE RECOVERY

def pulse_record(height=0.48, shift=-1e-3):
    # 0.9 V baseline, a pulse from 10 to 12 ms that droops 2%, and a baseline left shift away
    time = np.concatenate((np.arange(0, 62e-3, 20e-6), 10e-3 + np.geomspace(1e-9, 1e-3, 200),
                           12e-3 + np.geomspace(1e-9, 1e-3, 200), [62e-3]))
    time = np.unique(np.round(time, 9))
    during = (time > 10e-3) & (time <= 12e-3)
    out = 0.9 + np.where(during, height * (1 - 0.02 * (time - 10e-3) / 2e-3), 0.0)
    out += np.where(time > 12e-3, shift, 0.0)
    return time, out


@pytest.mark.parametrize("height, shift, gain, baseline_uv",
                         [(0.48, -1e-3, 100, 10.0), (0.48, -2e-3, 100, 20.0),
                          (-0.48, 1e-3, 100, 10.0), (0.48, -1e-3, 50, 20.0)])
def test_cli_pulse_known_answer_and_sign(tmp_path, height, shift, gain, baseline_uv):
    path = write_table(tmp_path / "pulse.txt", *pulse_record(height, shift))
    result = run_cli("pulse", path, "--before", 5e-3, 10e-3, "--during", 10e-3, 12e-3,
                     "--after", 57e-3, 62e-3, "--gain", gain)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["baseline_uv", "peak_v"]
    assert values["baseline_uv"] == pytest.approx(baseline_uv, rel=1e-6)
    assert values["peak_v"] == pytest.approx(height, rel=1e-6)


@pytest.mark.parametrize("options", [["--before", 5e-3, 11e-3, "--during", 10e-3, 12e-3, "--after", 57e-3, 62e-3],
                                     ["--before", 5e-3, 10e-3, "--during", 10e-3, 12e-3, "--after", 57e-3, 65e-3],
                                     ["--before", 5e-3, 10e-3, "--during", 10e-3, 12e-3],
                                     ["--before", 5e-3, 10e-3, "--during", 10e-3, 12e-3, "--after", 57e-3, 62e-3,
                                      "--gain", 0]])
def test_cli_pulse_fails_on_bad_options(tmp_path, options):
    path = write_table(tmp_path / "pulse.txt", *pulse_record())
    result = run_cli("pulse", path, *options)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("content", [None, "", " 0.0 1.0\n 1.0 oops\n"])
def test_cli_pulse_fails_on_bad_file(tmp_path, content):
    path = tmp_path / "pulse.txt"
    if content is not None:
        path.write_text(content)
    result = run_cli("pulse", path, "--before", 0.1, 0.2, "--during", 0.3, 0.4, "--after", 0.5, 0.6)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# OVERLOAD DETECTOR

def stretches(time, *spans):
    return np.any([(time >= start) & (time < stop) for start, stop in spans], axis=0).astype(float)


def detector_record(high_edge=0.7, low_edge=-0.65, hold_high=1.5e-3, hold_low=2.5e-3):
    # out ramps 0.414 mV/us either side of vcm and returns at 10 and 18 ms; the flag rises at
    # the edges and holds past each return; 0.3 uA idle, 5 uA while the flag is high
    time = np.round(np.arange(0, 24e-3 + 5e-7, 1e-6), 9)
    rate = 0.828 / 2e-3
    level = np.where((time >= 8e-3) & (time < 10e-3), rate * (time - 8e-3), 0.0)
    level = np.where((time >= 16e-3) & (time < 18e-3), -rate * (time - 16e-3), level)
    flag = stretches(time, (8e-3 + high_edge / rate, 10e-3 + hold_high),
                     (16e-3 + -low_edge / rate, 18e-3 + hold_low))
    current = 0.3e-6 + 4.7e-6 * flag
    return time, level, flag, current


def run_window(path, *extra):
    return run_cli("window", path, "--high", 8e-3, 10e-3, "--low", 16e-3, 18e-3, "--idle", 6e-3, 8e-3, *extra)


@pytest.mark.parametrize("hold_high, hold_low", [(1.5e-3, 2.5e-3), (2.5e-3, 1.5e-3)])
def test_cli_window_known_answer(tmp_path, hold_high, hold_low):
    path = write_table(tmp_path / "recover.txt", *detector_record(hold_high=hold_high, hold_low=hold_low))
    result = run_window(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["window_high_v"] == pytest.approx(0.7, abs=1e-3)
    assert values["window_low_v"] == pytest.approx(-0.65, abs=1e-3)
    assert values["hold_high_us"] == pytest.approx(1e6 * hold_high, abs=2)
    assert values["hold_low_us"] == pytest.approx(1e6 * hold_low, abs=2)
    assert values["hold_min_us"] == pytest.approx(1500, abs=2)
    assert values["hold_max_us"] == pytest.approx(2500, abs=2)
    assert values["idle_ua"] == pytest.approx(0.3, rel=1e-6)


def spiked_record(hold_spike):
    # the detector record, run on to 28 ms with a 1 us spike of out past the upper edge at 23 ms
    time, level, flag, current = detector_record()
    time = np.round(np.arange(0, 28e-3 + 5e-7, 1e-6), 9)
    level = np.concatenate([level, np.zeros(len(time) - len(level))])
    level = np.where((time >= 23e-3) & (time < 23.001e-3), 0.828, level)
    flag = np.maximum(np.concatenate([flag, np.zeros(len(time) - len(flag))]),
                      stretches(time, (23.003e-3, 23.001e-3 + hold_spike)))
    current = 0.3e-6 + 4.7e-6 * flag
    return time, level, flag, current


@pytest.mark.parametrize("hold_spike, least, most", [(1e-3, 1000, 2500), (2e-3, 1500, 2500), (3e-3, 1500, 3000)])
def test_cli_window_counts_the_spike_in_both_holds(tmp_path, hold_spike, least, most):
    path = write_table(tmp_path / "recover.txt", *spiked_record(hold_spike))
    result = run_window(path, "--spike", 23e-3, 23.001e-3)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hold_spike_us"] == pytest.approx(1e6 * hold_spike, abs=2)
    assert values["hold_min_us"] == pytest.approx(least, abs=2)
    assert values["hold_max_us"] == pytest.approx(most, abs=2)


def two_spike_record(hold_high, hold_low):
    # the detector record, run on to 34 ms with 1 us spikes past the upper edge at 23 ms and past
    # the lower edge at 28.5 ms
    time, level, flag, current = detector_record()
    time = np.round(np.arange(0, 34e-3 + 5e-7, 1e-6), 9)
    padding = np.zeros(len(time) - len(level))
    level = np.concatenate([level, padding])
    level = np.where((time >= 23e-3) & (time < 23.001e-3), 0.828, level)
    level = np.where((time >= 28.5e-3) & (time < 28.501e-3), -0.828, level)
    flag = np.maximum(np.concatenate([flag, padding]),
                      stretches(time, (23.003e-3, 23.001e-3 + hold_high), (28.503e-3, 28.501e-3 + hold_low)))
    current = 0.3e-6 + 4.7e-6 * flag
    return time, level, flag, current


@pytest.mark.parametrize("hold_high, hold_low, least, most",
                         [(3e-3, 0.8e-3, 800, 3000), (1.8e-3, 4e-3, 1500, 4000)])
def test_cli_window_counts_both_spikes(tmp_path, hold_high, hold_low, least, most):
    path = write_table(tmp_path / "recover.txt", *two_spike_record(hold_high, hold_low))
    result = run_window(path, "--spike", 23e-3, 23.001e-3, "--spike", 28.5e-3, 28.501e-3)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hold_spike_us"] == pytest.approx(1e6 * hold_high, abs=2)
    assert values["hold_spike2_us"] == pytest.approx(1e6 * hold_low, abs=2)
    assert values["hold_min_us"] == pytest.approx(least, abs=2)
    assert values["hold_max_us"] == pytest.approx(most, abs=2)


def test_cli_window_rejects_a_second_spike_that_never_trips(tmp_path):
    path = write_table(tmp_path / "recover.txt", *two_spike_record(3e-3, 2e-3))
    result = run_window(path, "--spike", 23e-3, 23.001e-3, "--spike", 31e-3, 31.001e-3)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_cli_window_rejects_a_spike_that_never_trips(tmp_path):
    path = write_table(tmp_path / "recover.txt", *spiked_record(1e-3))
    result = run_window(path, "--spike", 21e-3, 21.001e-3)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_cli_window_rejects_a_spike_inside_an_earlier_hold(tmp_path):
    # the low ramp's hold still runs at 23 ms, and the spike raises no flag of its own
    time, level, flag, current = spiked_record(1e-3)
    flag = np.where((time >= 23e-3), stretches(time, (16e-3, 25e-3)), flag)
    path = write_table(tmp_path / "recover.txt", time, level, flag, 0.3e-6 + 4.7e-6 * flag)
    result = run_window(path, "--spike", 23e-3, 23.001e-3)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_cli_window_rejects_missing_and_garbled(tmp_path):
    time, level, flag, current = detector_record()
    cases = {
        "no_edge.txt": (time, level, np.zeros_like(flag), current),
        "volts.txt": (time, level, 1.8 * flag, current),
        "three.txt": (time, level, flag),
        "stuck.txt": (time, level, np.where(time > 16e-3, 1.0, flag), current),
    }
    paths = [write_table(tmp_path / name, *columns) for name, columns in cases.items()]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.0 0.0 1e-7\n 1e-3 oops 0.0 1e-7\n")
    for path in paths + [garbled, tmp_path / "missing.txt"]:
        result = run_window(path)
        assert result.returncode != 0, path
        assert result.stdout == ""
        assert "error" in result.stderr

    path = write_table(tmp_path / "recover.txt", *detector_record())
    result = run_cli("window", path, "--high", 8e-3, 10e-3, "--low", 16e-3, 18e-3, "--idle", 23e-3, 25e-3)
    assert result.returncode != 0


# OVERLOAD RECOVERY

def overload_record(amplitude=0.7, end=12e-3, fires=((10.02e-3, 11.5e-3), (12.02e-3, 13.8e-3)),
                    early=3e-3, late=1e-3, stop=75e-3):
    # drive from 10 ms to end (a lasting step when end is None), out 0.9 V before, early
    # millivolts off until just before 50 ms after the later of end and the last fall, late ones after
    time = np.round(np.arange(0, stop + 5e-7, 10e-6), 9)
    edge = stop + 1 if end is None else end
    drive = amplitude * np.clip(np.minimum((time - 10e-3) / 10e-6, (edge + 10e-6 - time) / 10e-6), 0, 1)
    flag = stretches(time, *fires) if fires else np.zeros_like(time)
    release = max([10e-3 if end is None else end] + [fall for _, fall in fires])
    delay = 250e-3 if end is None else 50e-3
    out = 0.9 + np.where(time > 10e-3, early, 0.0) + np.where(time >= release + delay - 0.1e-3, late - early, 0.0)
    return time, drive, out, flag


def run_recovery(path, *extra):
    return run_cli("recovery", path, "--before", 5e-3, 10e-3, "--delay", 50e-3, "--gain", 100, *extra)


@pytest.mark.parametrize("amplitude, late, fires, release_ms, shift_uv", [
    (0.7, 1e-3, ((10.02e-3, 11.5e-3), (12.02e-3, 13.8e-3)), 1.8, 10.0),
    (-0.7, -2e-3, ((10.02e-3, 11.5e-3), (12.02e-3, 13.8e-3)), 1.8, 20.0),
    (0.1, 1e-3, ((10.02e-3, 11.0e-3),), 0.0, 10.0),
    (2e-3, 1e-3, (), 0.0, 10.0)])
def test_cli_recovery_known_answer(tmp_path, amplitude, late, fires, release_ms, shift_uv):
    path = write_table(tmp_path / "overload.txt", *overload_record(amplitude, fires=fires, late=late))
    result = run_recovery(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["shift_uv", "release_ms", "fires"]
    assert values["shift_uv"] == pytest.approx(shift_uv, rel=1e-3)
    assert values["release_ms"] == pytest.approx(release_ms, abs=0.02)
    assert values["fires"] == len(fires)


def test_cli_recovery_lasting_step_in_mv(tmp_path):
    path = write_table(tmp_path / "step.txt",
                       *overload_record(0.3, end=None, fires=((10.02e-3, 12e-3),), late=-20e-3, stop=275e-3))
    result = run_cli("recovery", path, "--before", 5e-3, 10e-3, "--delay", 250e-3, "--unit", "mv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["shift_mv"] == pytest.approx(20.0, rel=1e-3)
    assert values["release_ms"] == pytest.approx(2.0, abs=0.02)


def test_cli_recovery_rejects_missing_and_garbled(tmp_path):
    time, drive, out, flag = overload_record()
    cases = {
        "no_drive.txt": (time, np.zeros_like(drive), out, flag),
        "two_pulses.txt": (time, drive + 0.7 * stretches(time, (30e-3, 31e-3)), out, flag),
        "early_fire.txt": (time, drive, out, np.maximum(flag, stretches(time, (6e-3, 7e-3)))),
        "stuck.txt": (time, drive, out, np.where(time > 12e-3, 1.0, flag)),
        "volts.txt": (time, drive, out, 1.8 * flag),
        "three.txt": (time, drive, out),
    }
    paths = [write_table(tmp_path / name, *columns) for name, columns in cases.items()]
    late = write_table(tmp_path / "late.txt", *overload_record(fires=((10.02e-3, 11.5e-3), (12.02e-3, 22e-3))))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.0 0.9 0.0\n 1e-3 0.0 oops 0.0\n")
    for path in paths + [late, garbled, tmp_path / "missing.txt"]:
        result = run_recovery(path)
        assert result.returncode != 0, path
        assert result.stdout == ""
        assert "error" in result.stderr

    path = write_table(tmp_path / "overload.txt", *overload_record())
    for options in (["--before", 5e-3, 11e-3, "--delay", 50e-3], ["--before", 5e-3, 10e-3, "--delay", 50e-3, "--gain", 0],
                    ["--before", 5e-3, 10e-3, "--delay", -1e-3]):
        assert run_cli("recovery", path, *options).returncode != 0


# RECOVER FIRES

def test_cli_fires_counts_stretches_in_the_window(tmp_path):
    time = np.round(np.arange(0, 60e-3 + 5e-7, 10e-6), 9)
    flag = stretches(time, (0, 1e-3), (20e-3, 21e-3), (30e-3, 30.5e-3), (59e-3, 61e-3))
    path = write_table(tmp_path / "recover.txt", time, flag)
    assert figures(run_cli("fires", path, "--start", 5e-3).stdout) == {"recover_fires": 3.0}
    assert figures(run_cli("fires", path, "--start", 25e-3, "--stop", 50e-3).stdout) == {"recover_fires": 1.0}
    assert figures(run_cli("fires", path, "--start", 0.5e-3, "--stop", 10e-3).stdout) == {"recover_fires": 1.0}
    quiet = write_table(tmp_path / "quiet.txt", time, np.where(time < 1e-3, 1.0, 0.0))
    assert figures(run_cli("fires", quiet, "--start", 5e-3).stdout) == {"recover_fires": 0.0}


def test_cli_fires_rejects_missing_and_garbled(tmp_path):
    time = np.round(np.arange(0, 60e-3 + 5e-7, 10e-6), 9)
    volts = write_table(tmp_path / "volts.txt", time, 1.8 * stretches(time, (20e-3, 21e-3)))
    good = write_table(tmp_path / "good.txt", time, stretches(time, (20e-3, 21e-3)))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.0\n 1e-3 high\n")
    for path, start in ((volts, 5e-3), (good, 70e-3), (garbled, 0.0), (tmp_path / "missing.txt", 0.0)):
        result = run_cli("fires", path, "--start", start)
        assert result.returncode != 0, path
        assert result.stdout == ""
        assert "error" in result.stderr


# OP-AMP LOOP AND OPEN-LOOP GAIN

def open_loop_runs(freq, gain):
    # the output and the two inputs of an amplifier with a small input difference
    inp = np.full(freq.size, 1e-3 + 0j)
    out = 1e-2 * np.ones(freq.size) * np.exp(1j * np.angle(gain))
    return out, inp, inp - out / gain


def test_open_loop_gain_known_answer():
    freq = np.geomspace(1e-3, 1e8, 2201)
    gain = two_pole(freq, 1e4, 30.0, 50e6)
    result = measure.open_loop_gain(freq, *open_loop_runs(freq, gain))
    assert result.gain_db == pytest.approx(80.0, abs=1e-3)
    assert result.ugf_hz == pytest.approx(3e5, rel=5e-3)


def test_open_loop_gain_rejects_no_crossing():
    freq = np.geomspace(1e-3, 1e3, 121)
    with pytest.raises(measure.MeasureError):
        measure.open_loop_gain(freq, *open_loop_runs(freq, two_pole(freq, 1e4, 30.0, 50e6)))


def test_cli_opamp_two_states(tmp_path):
    freq = np.geomspace(1e-3, 1e8, 2201)
    files = []
    for name, pole2 in (("settle", 150e3), ("normal", 1.5e6)):
        runs = tian_runs(two_pole(freq, 1e4, 100.0, pole2), 1e3, 8e3, 1e3, False)
        files.append(write_table(tmp_path / f"tian_{name}.txt", freq, *runs))
        gain = two_pole(freq, 3e4 if name == "settle" else 1e4, 10.0, 50e6)
        files.append(write_table(tmp_path / f"gain_{name}.txt", freq, *open_loop_runs(freq, gain)))
    result = run_cli("opamp", *files, "--name", "settle", "normal")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    settle = analytic_margin(1e3, 100.0, 150e3)[1]
    assert values["pm_settle_deg"] == pytest.approx(settle, abs=0.05)
    assert values["pm_normal_deg"] == pytest.approx(analytic_margin(1e3, 100.0, 1.5e6)[1], abs=0.05)
    assert values["pm_deg"] == pytest.approx(settle, abs=0.05)
    assert values["gain_settle_db"] == pytest.approx(20 * math.log10(3e4), abs=1e-3)
    assert values["ugf_normal_hz"] == pytest.approx(1e5, rel=5e-3)


def test_cli_opamp_rejects_positive_feedback(tmp_path):
    freq = np.geomspace(1, 1e8, 1401)
    runs = tian_runs(-two_pole(freq, 1e4, 100.0, 150e3), 1e3, 8e3, 1e3, False)
    tian = write_table(tmp_path / "tian.txt", freq, *runs)
    gain = write_table(tmp_path / "gain.txt", freq, *open_loop_runs(freq, two_pole(freq, 1e4, 10.0, 50e6)))
    result = run_cli("opamp", tian, gain, "--name", "settle")
    assert result.returncode != 0
    assert "not negative" in result.stderr


@pytest.mark.parametrize("files, names", [(1, ["settle"]), (2, ["settle", "normal"]), (2, [])])
def test_cli_opamp_fails_on_bad_arguments(tmp_path, files, names):
    freq = np.geomspace(1, 1e8, 101)
    runs = tian_runs(two_pole(freq, 1e4, 100.0, 150e3), 1e3, 8e3, 1e3, False)
    paths = [write_table(tmp_path / "tian.txt", freq, *runs),
             write_table(tmp_path / "gain.txt", freq, *open_loop_runs(freq, two_pole(freq, 1e4, 10.0, 50e6)))]
    result = run_cli("opamp", *paths[:files], "--name", *names)
    assert result.returncode != 0


def test_cli_opamp_fails_on_garbled_table(tmp_path):
    bad = tmp_path / "tian.txt"
    bad.write_text("1 2 3\nnot numbers\n")
    result = run_cli("opamp", bad, bad, "--name", "settle")
    assert result.returncode != 0
    assert "error" in result.stderr


# SATURATION MARGINS

SHOW_TABLE = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xa.xmt1.msky130_fd m.xa.xms1a.msky130_f m.xbias.xmbp.msky130
      model xa.xmt1:plowvt_model xa.xms1a:nlowvt_mode xbias.xmbp:plowvt_m
        vds              0.572202              0.107000                 0.500
      vdsat              0.120036              0.083000                 0.100
         id           1.35813e-06           1.41800e-06           1.4e-06

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xa.xmm1.msky130_fd m.xa.xmm2.msky130_fd
      model xa.xmm1:plowvt_model xa.xmm2:plowvt_model
        vds              0.083000              0.150000
      vdsat              0.093000              0.093000
         id            6.8100e-07            6.8500e-07
"""


def test_saturation_margins_known_answer(tmp_path):
    path = tmp_path / "show.txt"
    path.write_text(SHOW_TABLE)
    devices = measure.read_show(path)
    margins = measure.saturation_margins(devices, "xa", ["xmm1", "xmm2", "xmt"])
    assert set(margins) == {"xmm1", "xmm2", "xmt1"}
    assert margins["xmm1"] == pytest.approx(-0.010, abs=1e-9)
    assert margins["xmt1"] == pytest.approx(0.452166, abs=1e-9)


def test_cli_saturation_groups(tmp_path):
    path = tmp_path / "show.txt"
    path.write_text(SHOW_TABLE)
    result = run_cli("saturation", path, "--instance", "xa", "--group", "tail", "xmt",
                     "--group", "sink", "xms", "--group", "mirror", "xmm1", "xmm2")
    assert result.returncode == 0, result.stderr
    values = figures("\n".join(line for line in result.stdout.splitlines() if " = " in line))
    assert values["sat_tail_mv"] == pytest.approx(452.166, abs=1e-3)
    assert values["sat_sink_mv"] == pytest.approx(24.0, abs=1e-3)
    assert values["sat_mirror_mv"] == pytest.approx(-10.0, abs=1e-3)
    assert values["sat_min_mv"] == pytest.approx(-10.0, abs=1e-3)
    assert "least margin of all: xmm1" in result.stdout


def test_cli_saturation_edge_group_left_out_of_minimum(tmp_path):
    path = tmp_path / "show.txt"
    path.write_text(SHOW_TABLE)
    result = run_cli("saturation", path, "--instance", "xa", "--group", "tail", "xmt",
                     "--edge", "mirror", "xmm1")
    assert result.returncode == 0, result.stderr
    values = figures("\n".join(line for line in result.stdout.splitlines() if " = " in line))
    assert values["sat_mirror_mv"] == pytest.approx(-10.0, abs=1e-3)
    assert values["sat_min_mv"] == pytest.approx(452.166, abs=1e-3)


@pytest.mark.parametrize("content, options", [
    (SHOW_TABLE, ["--group", "pair", "xm1"]),
    (SHOW_TABLE.replace("vdsat", "vgs  "), ["--group", "tail", "xmt"]),
    (SHOW_TABLE.replace("0.083000", "garbled"), ["--group", "sink", "xms"]),
    ("", ["--group", "tail", "xmt"]),
])
def test_cli_saturation_fails(tmp_path, content, options):
    path = tmp_path / "show.txt"
    path.write_text(content)
    result = run_cli("saturation", path, "--instance", "xa", *options)
    assert result.returncode != 0


# COMMON-MODE RANGE FROM TWO TONES

def two_tone_table(path, common_gain, differential_gain, common_phase=0.0):
    time = np.linspace(0, 50e-3, 5001)
    common = 0.1 * np.sin(2 * np.pi * 50 * time)
    differential = 1e-3 * np.sin(2 * np.pi * 75 * time)
    out = (common_gain * 0.1 * np.sin(2 * np.pi * 50 * time + common_phase)
           + differential_gain * differential + 3e-3 + 0.2 * time)
    lines = [f"{t:.9e} {c:.9e} {d:.9e} {o:.9e}" for t, c, d, o in zip(time, common, differential, out)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("common_gain, expected", [(1e-2, 80.0), (2e-2, 73.9794), (-1e-2, 80.0)])
def test_cli_cm_range_known_answer(tmp_path, common_gain, expected):
    path = two_tone_table(tmp_path / "cm.txt", common_gain, 100.0, common_phase=0.7)
    result = run_cli("cm_range", path, "--common-freq", "50", "--differential-freq", "75",
                     "--start", "10e-3", "--stop", "50e-3")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cm_cmrr_db"] == pytest.approx(expected, abs=1e-3)
    assert values["cm_differential_gain_db"] == pytest.approx(40.0, abs=1e-4)


@pytest.mark.parametrize("options", [["--common-freq", "50", "--differential-freq", "50"],
                                     ["--common-freq", "50", "--differential-freq", "75",
                                      "--start", "45e-3", "--stop", "50e-3"],
                                     ["--common-freq", "50"]])
def test_cli_cm_range_fails_on_bad_options(tmp_path, options):
    path = two_tone_table(tmp_path / "cm.txt", 1e-2, 100.0)
    result = run_cli("cm_range", path, *options)
    assert result.returncode != 0


@pytest.mark.parametrize("content", ["", "0 1 2\n1 2 3\n", "0 1 2 3\n1 nan 2 3\n"])
def test_cli_cm_range_fails_on_bad_file(tmp_path, content):
    path = tmp_path / "cm.txt"
    path.write_text(content)
    result = run_cli("cm_range", path, "--common-freq", "50", "--differential-freq", "75")
    assert result.returncode != 0


# CURRENTS BY CONNECTION

RATIO_NETLIST = """* extracted
.subckt opamp inp inn out vbp vbn vcn vcp vabp vabn vdd vss
X0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8
X1 vdd vbp tail vdd sky130_fd_pr__pfet_01v8_lvt
+ w=32 l=8
X2 out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
X3 out b vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X4 fa inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X5 a za sky130_fd_pr__cap_mim_m3_1 l=26.67 w=26.67
.ends
"""


def write_show(path, currents):
    names = [f"m.xa.{name}.msky130_fd_" for name in currents]
    path.write_text(" BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
                    "     device " + " ".join(names) + "\n"
                    "      model " + " ".join("m" for _ in names) + "\n"
                    "         id " + " ".join(f"{value:.6e}" for value in currents.values()) + "\n")
    return path


def ratio_files(tmp_path, wide, low):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RATIO_NETLIST)
    return (netlist, write_show(tmp_path / "wide.txt", wide), write_show(tmp_path / "low.txt", low))


def test_device_roles_by_nets(tmp_path):
    netlist, _, _ = ratio_files(tmp_path, {"x0": 1e-6}, {"x0": 1e-6})
    roles = measure.device_roles(netlist, "opamp")
    assert roles == {"x0": "tail", "x1": "tail", "x2": "output_p", "x3": "output_n"}


def test_cli_ratio_known_answer(tmp_path):
    # tail 3 to 1, output 6 uA against 2 uA, the NMOS carrying a 1 uA load on top
    wide = {"x0": -3e-6, "x1": -3e-6, "x2": -6.5e-6, "x3": 5.5e-6, "x4": -3e-6}
    low = {"x0": -1e-6, "x1": -1e-6, "x2": -2.5e-6, "x3": 1.5e-6, "x4": -1e-6}
    result = run_cli("ratio", *ratio_files(tmp_path, wide, low), "--instance", "xa")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["tail_wb_ua"] == pytest.approx(6.0)
    assert found["output_lp_ua"] == pytest.approx(2.0)
    assert found["tail_ratio"] == pytest.approx(3.0)
    assert found["output_ratio"] == pytest.approx(3.0)
    assert found["ratio_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)

    # the output ratio half of the tail's, in both orders of the modes
    low_output = dict(low, x2=-5e-6, x3=3e-6)
    result = run_cli("ratio", *ratio_files(tmp_path, wide, low_output), "--instance", "xa")
    assert figures(result.stdout)["ratio_mismatch_pct"] == pytest.approx(50.0)
    result = run_cli("ratio", *ratio_files(tmp_path, low_output, wide), "--instance", "xa")
    assert figures(result.stdout)["ratio_mismatch_pct"] == pytest.approx(100.0)


def test_cli_ratio_rejects_missing_and_garbled(tmp_path):
    wide = {"x0": -3e-6, "x1": -3e-6, "x2": -6e-6, "x3": 6e-6}
    netlist, good, _ = ratio_files(tmp_path, wide, wide)
    no_output = write_show(tmp_path / "no_output.txt", {"x0": -1e-6, "x1": -1e-6})
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("     device m.xa.x0.msky130_fd_\n         id one\n")
    other_instance = tmp_path / "other.txt"
    other_instance.write_text(good.read_text().replace("m.xa.", "m.xb."))
    empty_netlist = tmp_path / "empty.spice"
    empty_netlist.write_text(".subckt opamp out\n.ends\n")
    for files in ((netlist, good, no_output), (netlist, good, garbled), (netlist, good, other_instance),
                  (empty_netlist, good, good), (tmp_path / "missing.spice", good, good),
                  (netlist, good, tmp_path / "missing.txt")):
        result = run_cli("ratio", *files, "--instance", "xa")
        assert result.returncode != 0
        assert result.stdout == ""


# OPERATING POINT

CONVERGED_LOG = """Circuit: * run at ff, 1.98 v, 85 c
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
out_dc_mv = 0.39
"""

FALLBACK_LOG = """Circuit: * run at tt, 1.8 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
out_dc_mv = 62.8
"""


def test_op_converged_reads_the_fallback():
    assert measure.op_converged(CONVERGED_LOG) == 1
    assert measure.op_converged(FALLBACK_LOG) == 0
    failed = FALLBACK_LOG.replace("Note: Transient op finished successfully",
                                  "Error: Transient op failed, timestep too small\n"
                                  "Error: The operating point could not be simulated successfully.")
    assert measure.op_converged(failed) == 0


def test_cli_converged_rejects_missing_and_empty(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CONVERGED_LOG)
    assert figures(run_cli("converged", log).stdout)["op_converged"] == 1
    log.write_text(FALLBACK_LOG)
    assert figures(run_cli("converged", log).stdout)["op_converged"] == 0
    empty = tmp_path / "empty.log"
    empty.write_text("")
    no_analysis = tmp_path / "no_analysis.log"
    no_analysis.write_text("Error: unknown subckt: channel\n")
    for path in (empty, no_analysis, tmp_path / "missing.log"):
        result = run_cli("converged", path)
        assert result.returncode != 0
        assert result.stdout == ""
