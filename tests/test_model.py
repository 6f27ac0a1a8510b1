import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))
import model  # noqa: E402

MODEL_SOURCE = ROOT / "model/biopreamp.va"


# COMPILED MODEL AGAINST HAND-COMPUTED CASES
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    path = tmp_path_factory.mktemp("model") / "biopreamp.osdi"
    subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(path)], check=True, capture_output=True)
    return path


ELECTRODES = """vp inp half dc 0 ac 0.5
vn inn half dc 0 ac 0.5 180
ratb atb half 1meg
vinject inject 0 0"""


def simulate(osdi, work, card, mode_level, analyses, sources=ELECTRODES):
    deck = work / "case.sp"
    deck.write_text(f"""hand-computed case of the channel model
.control
pre_osdi {osdi}
.endc
vdd vdd 0 1.8
vhalf half 0 0.9
vmode mode 0 {mode_level}
vsettle settle 0 0
{sources}
n1 inp inn out atb mode settle inject vdd 0 channel_model
.model channel_model biopreamp_channel {card}
.control
{analyses}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            figures[fields[0]] = float(fields[2])
    return figures


def test_midband_gain_follows_the_capacitor_ratio_and_finite_gain(osdi, tmp_path):
    # n sees cin + cf + ctest and p sees cin + cf + cdummy, so with the op-amp gain a0
    # out / (inp - inn) = a0 cin / (cin + cf + ctest + a0 cf)
    cin, cf, a0 = 30e-12, 0.3e-12, 1000.0
    card = f"cin={cin} cf={cf} ctest={cf} cdummy={cf} a0_wb={a0} gbw_wb=1e9 gpr=1e-12"
    figures = simulate(osdi, tmp_path, card, 1.8, "ac lin 1 100 100\nprint vdb(out)")
    expected = 20 * math.log10(a0 * cin / (cin + 2 * cf + a0 * cf))
    assert figures["vdb(out)"] == pytest.approx(expected, abs=0.002)
    assert expected == pytest.approx(39.156, abs=0.001)


def test_mode_pin_selects_each_mode_gain_and_current(osdi, tmp_path):
    card = "a0_wb=1e6 a0_lp=100 gbw_wb=1e9 gbw_lp=1e9 idd_wb=40e-6 idd_lp=10e-6 gpr=1e-12"
    wide = simulate(osdi, tmp_path, card, 1.8, "op\nprint i(vdd)\nac lin 1 100 100\nprint vdb(out)")
    low = simulate(osdi, tmp_path, card, 0.0, "op\nprint i(vdd)\nac lin 1 100 100\nprint vdb(out)")
    assert -wide["i(vdd)"] == pytest.approx(40e-6, rel=1e-3)
    assert -low["i(vdd)"] == pytest.approx(10e-6, rel=1e-3)
    # a0 of 100 with a feedback factor near 1/101 leaves about half the ideal gain
    assert low["vdb(out)"] == pytest.approx(20 * math.log10(100 * 30 / (30.6 + 30)), abs=0.01)
    assert wide["vdb(out)"] > low["vdb(out)"] + 5


def test_upper_corner_is_the_gain_bandwidth_over_the_noise_gain(osdi, tmp_path):
    # one pole: f_high = gbw cf / (cin + cf + ctest) for a large a0
    card = "a0_wb=1e7 gbw_wb=1e6 gpr=1e-12"
    figures = simulate(osdi, tmp_path, card, 1.8,
                       "ac lin 1 100 100\nlet mid = vdb(out)\nprint mid\n"
                       "ac lin 1 9803.9 9803.9\nprint vdb(out)")
    assert figures["vdb(out)"] == pytest.approx(figures["mid"] - 3.01, abs=0.05)


def test_noise_is_white_plus_flicker_at_the_input(osdi, tmp_path):
    card = "a0_wb=1e7 gbw_wb=1e9 gpr=1e-12 white_wb=1e-16 flicker_wb=1e-13 cin=1 cf=0.01 ctest=0 cdummy=0"
    figures = simulate(osdi, tmp_path, card, 1.8,
                       "noise v(out) vp dec 10 1 10k\nsetplot noise2\nprint inoise_total")
    # 1e-16 over 1 Hz to 10 kHz and 1e-13 ln(1e4), times the noise gain (1.01 / 1)^2
    expected = math.sqrt((1e-16 * (1e4 - 1) + 1e-13 * math.log(1e4)) * 1.01 ** 2)
    assert figures["inoise_total"] == pytest.approx(expected, rel=0.02)


def test_injection_gain_is_ctest_over_cf_and_inverting(osdi, tmp_path):
    # atb reaches n through ctest only while inject_en is high: out / atb = -ctest / cf
    card = "a0_wb=1e7 gbw_wb=1e9 gpr=1e-12 ctest=0.6e-12 cf=0.3e-12"
    sources = "rp inp half 1\nrn inn half 1\nvatb atb half dc 0 ac 1\nvinject inject 0 {level}"
    analyses = "ac lin 1 100 100\nlet gain = real(v(out))\nprint gain"
    on = simulate(osdi, tmp_path, card, 1.8, analyses, sources.format(level=1.8))
    off = simulate(osdi, tmp_path, card, 1.8, analyses, sources.format(level=0))
    assert on["gain"] == pytest.approx(-2.0, rel=1e-3)
    assert abs(off["gain"]) < 1e-3


# BENCH HELPERS
def test_noise_fit_recovers_white_and_flicker_terms():
    freq = np.logspace(-1, 4, 60)
    density = np.sqrt(4e-16 + 2e-13 / freq)
    white, flicker = model.fit_noise(freq, density, (0.5, 2e3))
    assert white == pytest.approx(4e-16, rel=1e-6)
    assert flicker == pytest.approx(2e-13, rel=1e-6)


def test_noise_fit_keeps_both_terms_at_or_above_zero():
    freq = np.logspace(-1, 4, 60)
    white, flicker = model.fit_noise(freq, np.sqrt(3e-13 / freq), (0.5, 2e3))
    assert white == pytest.approx(0, abs=1e-22) and flicker == pytest.approx(3e-13, rel=1e-6)
    white, flicker = model.fit_noise(freq, np.sqrt(5e-16 + 0 * freq), (0.5, 2e3))
    assert white == pytest.approx(5e-16, rel=1e-6) and flicker == pytest.approx(0, abs=1e-19)


def test_noise_fit_fails_on_a_spectrum_outside_its_band():
    with pytest.raises(model.ModelError):
        model.fit_noise(np.array([1e4, 2e4, 3e4, 4e4]), np.ones(4) * 1e-8, (0.5, 2e3))


def test_capacitor_array_counts_units_by_their_nodes():
    lines = [".subckt channel inp inn amp_out out atb vdd vss"]
    lines += [f"xcinp{index} p inp {model.MIM} w=12.1 l=12.1" for index in range(100)]
    lines += [f"xcinn{index} n inn {model.MIM} w=12.1 l=12.1" for index in range(100)]
    lines += [f"xcf n out {model.MIM} w=12.1 l=12.1", f"xcfp p vcm {model.MIM} w=12.1 l=12.1",
              f"xctest n tb {model.MIM} w=12.1 l=12.1", f"xcdummy p vcm {model.MIM} w=12.1 l=12.1",
              ".ends"]
    counts, size = model.capacitor_array(lines)
    assert counts == {"input_p": 100, "input_n": 100, "feedback": 1, "test": 1, "p_to_vcm": 2}
    assert size == (12.1, 12.1)

    # a capacitor of another block, such as recover's stretcher, is not a unit of the array
    counts, size = model.capacitor_array(lines[:-1] + [f"xchold hold vss {model.MIM} w=54 l=54", ".ends"])
    assert counts == {"input_p": 100, "input_n": 100, "feedback": 1, "test": 1, "p_to_vcm": 2}
    assert size == (12.1, 12.1)


def test_capacitor_array_rejects_unequal_sides_and_mixed_units():
    base = [f"xcf n out {model.MIM} w=12.1 l=12.1", f"xcfp p vcm {model.MIM} w=12.1 l=12.1",
            f"xctest n tb {model.MIM} w=12.1 l=12.1"]
    with pytest.raises(model.ModelError, match="differ"):
        model.capacitor_array(base + [f"xa p inp {model.MIM} w=12.1 l=12.1"] * 2
                              + [f"xb n inn {model.MIM} w=12.1 l=12.1"])
    with pytest.raises(model.ModelError, match="size"):
        model.capacitor_array(base + [f"xa p inp {model.MIM} w=12.1 l=12.1",
                                      f"xb n inn {model.MIM} w=10 l=10"])
    with pytest.raises(model.ModelError, match="not recognised"):
        model.capacitor_array(base)


def test_printed_figures_fail_on_a_missing_line():
    assert model.printed_figures("a = 1\nb = 2.5e-6\n", ["a", "b"]) == {"a": 1.0, "b": 2.5e-6}
    with pytest.raises(model.ModelError, match="b"):
        model.printed_figures("a = 1\nb = garbled\n", ["a", "b"])


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
