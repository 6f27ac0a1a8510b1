#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/model"))
import measure  # noqa: E402
import model  # noqa: E402

TIMEOUT_S = 1800

# ECG-LIKE RECORD
# 72 beats a minute, Gaussian P, Q, R, S and T waves in mV and s about the R peak, after the
# usual textbook shapes; a 2 ms, 5 mV pacing pulse leads every fourth beat
BEAT_S = 60 / 72
WAVES = [(0.15, -0.20, 0.025), (-0.10, -0.035, 0.010), (1.20, 0.0, 0.012),
         (-0.25, 0.035, 0.010), (0.30, 0.28, 0.040)]
PACE_MV, PACE_S = 5.0, 2e-3
RECORD_S = 10.0
STEP_S = 0.5e-3
COMMON_MV, MAINS_HZ = 100.0, 50.0
ELECTRODE_OFFSET_MV = 300.0
SETTLE_S = 200e-6


class RecordError(Exception):
    pass


def ecg_mv(time):
    phase = np.mod(time, BEAT_S) - BEAT_S / 2
    signal = np.zeros_like(time)
    for height, centre, width in WAVES:
        signal += height * np.exp(-0.5 * ((phase - centre) / width) ** 2)
    beat = np.floor(time / BEAT_S).astype(int)
    pace_start = BEAT_S / 2 - 0.16
    paced = (beat % 4 == 0) & (phase + BEAT_S / 2 >= pace_start) & (phase + BEAT_S / 2 < pace_start + PACE_S)
    return signal + np.where(paced, PACE_MV, 0.0)


def pwl_lines(name, plus, minus, time, volts):
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(time, volts))
    words = points.split()
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(words), 16):
        lines.append("+ " + " ".join(words[start:start + 16]))
    lines.append("+ )")
    return lines


def run(deck, work):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    (work / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise RecordError(f"{deck}: ngspice failed, see {deck.stem}.log")
    return result.stdout


def deck_head(title, osdi, card, vdd):
    return [title, ".control", f"pre_osdi {osdi}", ".endc", f".param vdd={vdd}", card,
            "vdd vdd 0 {vdd}", "vhalf half 0 {vdd/2}", "vinject inject 0 0", "ratb atb half 1meg",
            "rl out half 22k", "cl out half 13.5p"]


# RECORDS
def ecg_record(work, osdi, card, vdd, wide):
    time = np.arange(0, RECORD_S + STEP_S / 2, STEP_S)
    differential = 1e-3 * ecg_mv(time)
    # the common mode is a sine, so it is a source of its own rather than more PWL points
    lines = deck_head(f"ECG-like record on the channel model, {'wide-band' if wide else 'low-power'} mode",
                      osdi, card, vdd)
    lines += [f"vmode mode 0 {vdd if wide else 0}",
              f"vsettle settle 0 pwl(0 {vdd} {SETTLE_S} {vdd} {SETTLE_S + 1e-6} 0)",
              f"vcommon common half sin({ELECTRODE_OFFSET_MV * 1e-3} {COMMON_MV * 1e-3} {MAINS_HZ})"]
    lines += pwl_lines("vdiffp", "ep", "common", time, differential / 2)
    lines += pwl_lines("vdiffn", "common", "en", time, differential / 2)
    lines += ["rep ep inp 10k", "cep ep inp 47n", "ren en inn 10k", "cen en inn 47n",
              "n1 inp inn out atb mode settle inject vdd 0 channel_model",
              ".control", "set wr_singlescale", f"tran {STEP_S} {RECORD_S} 0 {STEP_S / 2}",
              "linearize v(out)", "wrdata record.txt v(out)", ".endc", ".end"]
    deck = work / "record.sp"
    deck.write_text("\n".join(lines) + "\n")
    run(deck, work)
    sim_time, (out,) = measure.read_wrdata(work / "record.txt", "r")
    expected = np.interp(sim_time, time, differential)
    return sim_time, out, expected


def record_figures(sim_time, out, expected, vdd, vcm_ratio):
    # judged from the second beat on, after the settle pulse and the first high-pass transient
    keep = sim_time >= 1.0
    signal = out[keep] - vcm_ratio * vdd
    reference = expected[keep]
    gain = float(np.dot(signal, reference) / np.dot(reference, reference))
    residual = signal - gain * reference
    r_peaks = np.abs(reference) > 0.9e-3 * max(WAVES, key=lambda wave: wave[0])[0]
    pace = reference > 0.9 * PACE_MV * 1e-3
    return {
        "fitted_gain_db": 20 * math.log10(abs(gain)),
        "residual_uv_input": 1e6 * float(np.sqrt(np.mean(residual ** 2))) / abs(gain),
        "r_wave_error_pct": 100 * float(np.mean(signal[r_peaks & ~pace]) / (gain * np.mean(reference[r_peaks & ~pace])) - 1),
        "pace_peak_v": float(signal[pace].max()) if pace.any() else float("nan"),
        "output_low_v": float(out[keep].min()),
        "output_high_v": float(out[keep].max()),
    }


def noise_spectrum(work, osdi, card, vdd):
    lines = deck_head("Full-band input-referred noise of the channel model", osdi, card, vdd)
    lines += ["vmode_wide mode 0 {vdd}", "vsettle settle 0 0",
              "vp ep half dc 0 ac 0.5", "vn half en dc 0 ac 0.5",
              "rep ep inp 10k", "cep ep inp 47n", "ren en inn 10k", "cen en inn 47n",
              "n1 inp inn out atb mode settle inject vdd 0 channel_model",
              ".control", "noise v(out) vp dec 20 10m 100k", "setplot noise1",
              "wrdata noise.txt inoise_spectrum", ".endc", ".end"]
    deck = work / "noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    run(deck, work)
    freq, (density,) = measure.read_wrdata(work / "noise.txt", "r")
    bands = {"noise_0p5_250_uv": (0.5, 250), "noise_0p5_2k_uv": (0.5, 2e3),
             "noise_0p5_20k_uv": (0.5, 2e4), "noise_0p05_100k_uv": (0.05, 1e5)}
    figures = {name: measure.integrated_noise_uv(freq, density, low, high) for name, (low, high) in bands.items()}
    figures["density_10hz_nv"] = 1e9 * float(np.interp(10, freq, density))
    figures["density_1khz_nv"] = 1e9 * float(np.interp(1e3, freq, density))
    return figures


NOTE_HEAD = """Records on the channel model
============================

This note is written by ``benches/model/records.py`` (``make records``), from the model card that the
model bench derived at tt. {source}

The ECG-like record is 10 s of beats at 72 per minute with a 1.2 mV R wave and a 5 mV, 2 ms pacing
pulse before every fourth beat, on a 300 mV electrode offset and 100 mV of 50 Hz common mode, through
10 kOhm and 47 nF a side. It is judged from 1 s on. The residual is the output less the fitted gain
times the input, referred to the input. Most of it lies within 10 ms of the pacing pulses, whose
edges the upper corner rounds, more so in low-power mode. The noise is that of the op-amp's own fit (white and
flicker), so it leaves out the pseudo-resistor and junction noise that the transistor noise bench
adds, and reads below that bench's figures. The model has no overload recovery: it never closes
the settle switches by itself, so an input that drives the transistor channel out of recover's
window is not modelled after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
"""


def write_note(path, figures, source):
    lines = [NOTE_HEAD.format(source=source).rstrip("\n")]
    for name, value in figures:
        lines.append(f"   * - {name}\n     - {value:.4g}")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records on the channel model")
    parser.add_argument("card", type=Path, help="model card written by the model bench")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--note", type=Path, help="write the results note here")
    parser.add_argument("--source", default="", help="a sentence naming the run, for the note")
    args = parser.parse_args(argv)
    try:
        card = args.card.read_text().strip()
        if not card.startswith(".model channel_model biopreamp_channel"):
            raise RecordError(f"{args.card} is not a model card of the channel")
        vcm_ratio = float(card.split("vcm_ratio=")[1].split()[0])
        args.out.mkdir(parents=True, exist_ok=True)
        osdi = model.compile_model(args.out.resolve())
        results = []
        for mode, wide in (("wb", True), ("lp", False)):
            folder = args.out / f"ecg_{mode}"
            folder.mkdir(exist_ok=True)
            figures = record_figures(*ecg_record(folder, osdi, card, args.vdd, wide), args.vdd, vcm_ratio)
            results += [(f"ecg_{mode}_{name}", value) for name, value in figures.items()]
        results += [(f"model_{name}", value) for name, value in noise_spectrum(args.out, osdi, card, args.vdd).items()]
        for name, value in results:
            print(f"{name} = {value:.6g}")
        if args.note:
            write_note(args.note, results, args.source)
    except (RecordError, model.ModelError, measure.MeasureError, OSError, ValueError, IndexError,
            subprocess.TimeoutExpired) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
