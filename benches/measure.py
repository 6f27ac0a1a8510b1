#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


# WRDATA TABLES

SCALE_NAMES = ("frequency", "time", "v-sweep", "i-sweep", "temp-sweep", "res-sweep")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text table") from None

    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        # vector names, written first when wr_vecnames is set
        if width is None and tokens[0] in SCALE_NAMES:
            width = len(tokens)
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if width is None:
            width = len(values)
        if len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        bad = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasureError(f"{path}: data row {bad + 1} holds a NaN or infinite value")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: scale not strictly increasing at data row {bad + 2}")
    return table


# kinds has a letter per vector (r real, c complex), or is a tuple of such
# layouts when a deck may write either. The scale may be repeated before every
# vector (the default) or written once (wr_singlescale).
def read_wrdata(path, kinds):
    return _split_vectors(read_table(path), kinds, path)


def _split_vectors(table, kinds, path):
    columns = table.shape[1]
    options = (kinds,) if isinstance(kinds, str) else tuple(kinds)

    for layout in options:
        widths = [2 if kind == "c" else 1 for kind in layout]
        if columns == sum(widths) + len(widths):
            repeated = True
        elif columns == sum(widths) + 1:
            repeated = False
        else:
            continue

        scale = table[:, 0]
        vectors = []
        column = 0
        for width in widths:
            if repeated:
                if not np.array_equal(table[:, column], scale):
                    raise MeasureError(f"{path}: column {column + 1} does not repeat the scale")
                column += 1
            elif column == 0:
                column = 1
            data = table[:, column:column + width]
            vectors.append(data[:, 0] + 1j * data[:, 1] if width == 2 else data[:, 0].copy())
            column += width
        return scale, vectors

    expected = " or ".join(repr(layout) for layout in options)
    raise MeasureError(f"{path}: {columns} columns do not fit vectors {expected}")


# BAND EDGES

class Bands(NamedTuple):
    gain_db: float
    f_low_hz: float
    f_high_hz: float
    f_low_bounded: bool


def _crossing(freq, level, index, target):
    # interpolated in log frequency and dB between index and index + 1
    fraction = (target - level[index]) / (level[index + 1] - level[index])
    log_freq = np.log10(freq[index]) + fraction * (np.log10(freq[index + 1]) - np.log10(freq[index]))
    return float(10 ** log_freq)


def band_edges(freq, gain):
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if freq.size < 3 or magnitude.size != freq.size:
        raise MeasureError("band edges need at least three sweep points of gain")
    if np.any(freq <= 0):
        raise MeasureError("band edges need positive frequencies")
    if np.any(magnitude <= 0):
        raise MeasureError("gain magnitude is zero somewhere in the sweep")

    level = 20 * np.log10(magnitude)
    peak = int(np.argmax(level))
    gain_db = float(level[peak])
    target = gain_db - 3.0

    below = np.nonzero(level[:peak] < target)[0]
    if below.size:
        f_low = _crossing(freq, level, int(below[-1]), target)
        bounded = False
    else:
        f_low = float(freq[0])
        bounded = True

    above = np.nonzero(level[peak + 1:] < target)[0]
    if not above.size:
        raise MeasureError(f"gain never falls 3 dB above the peak at {freq[peak]:g} Hz")
    f_high = _crossing(freq, level, peak + int(above[0]), target)

    return Bands(gain_db, f_low, f_high, bounded)


# LOOP GAIN, TIAN'S METHOD

class Crossing(NamedTuple):
    freq_hz: float
    margin_deg: float


class LoopMargin(NamedTuple):
    pm_deg: float
    fc_hz: float
    crossings: list
    multiple: bool


# Vi has its plus terminal on the probed node x and its minus terminal on the
# far side of the cut, and Ii drives current from ground into x. Arguments are
# v(x) and i(Vi) of the run with Vi ac=1, then of the run with Ii ac=1. T is
# positive at low frequency for negative feedback.
def tian_loop_gain(v_vinj, i_vinj, v_iinj, i_iinj):
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v_vinj, i_vinj, v_iinj, i_iinj))
    ratio = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / ratio)


def phase_margin(freq, loop_gain):
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.size < 2 or loop_gain.size != freq.size:
        raise MeasureError("phase margin needs at least two sweep points of loop gain")
    if np.any(loop_gain == 0) or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain is zero or undefined somewhere in the sweep")

    level = 20 * np.log10(np.abs(loop_gain))
    # Unwrapped outward from the peak of the loop gain, because below it an
    # extracted loop's phase can wander by whole turns before the crossing.
    angle = np.angle(loop_gain)
    peak = int(np.argmax(level))
    phase = np.empty_like(angle)
    phase[peak:] = np.unwrap(angle[peak:])
    phase[:peak + 1] = np.unwrap(angle[:peak + 1][::-1])[::-1]
    phase = np.degrees(phase)
    log_freq = np.log10(freq)

    crossings = []
    for index in np.nonzero((level[:-1] >= 0) != (level[1:] >= 0))[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        crossing_freq = 10 ** (log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        # Distance to the -1 point on either side, so that a low-frequency
        # crossing with phase lead is judged as well.
        crossings.append(Crossing(float(crossing_freq), float(180 - abs(crossing_phase))))

    if not crossings:
        raise MeasureError(
            f"loop gain never crosses unity ({level.min():.2f} to {level.max():.2f} dB in the sweep)")
    worst = min(crossings, key=lambda crossing: crossing.margin_deg)
    return LoopMargin(worst.margin_deg, worst.freq_hz, crossings, len(crossings) > 1)


# OP-AMP OPEN LOOP

class OpenLoop(NamedTuple):
    gain_db: float
    ugf_hz: float


# Gain of the op-amp from its own output and input nodes in the voltage-injection
# run of a Tian probe, so that it carries the load and bias of that state.
def open_loop_gain(freq, out, inp, inn):
    freq = np.asarray(freq, dtype=float)
    out, inp, inn = (np.asarray(value, dtype=complex) for value in (out, inp, inn))
    if freq.size < 2 or not out.size == inp.size == inn.size == freq.size:
        raise MeasureError("open-loop gain needs at least two sweep points of out, inp and inn")
    difference = inp - inn
    if np.any(difference == 0) or not np.all(np.isfinite(out)):
        raise MeasureError("the op-amp input difference is zero or undefined somewhere in the sweep")

    level = 20 * np.log10(np.abs(out / difference))
    below = np.nonzero(level < 0)[0]
    if not below.size or below[0] == 0:
        raise MeasureError(f"open-loop gain does not fall through unity in the sweep "
                           f"({level.min():.2f} to {level.max():.2f} dB)")
    index = int(below[0]) - 1
    fraction = level[index] / (level[index] - level[index + 1])
    log_freq = np.log10(freq[index]) + fraction * (np.log10(freq[index + 1]) - np.log10(freq[index]))
    return OpenLoop(float(level[0]), float(10 ** log_freq))


# SATURATION MARGINS

# The device tables that ngspice's show command writes, a block of columns at a
# time: a row of device names, a row of models, then a row for each parameter.
# Names are cut to the column width, so a device is known by the part of its
# path that survives.
def read_show(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    devices = {}
    names = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "device":
            names = tokens[1:]
            for name in names:
                devices.setdefault(name, {})
        elif tokens[0] != "model" and names and len(tokens) == len(names) + 1:
            for name, text in zip(names, tokens[1:]):
                try:
                    devices[name][tokens[0]] = float(text)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: {text!r} of {tokens[0]} is not a number") from None
    if not devices:
        raise MeasureError(f"{path}: no device table")
    return devices


# Devices under one instance whose own name starts with one of the prefixes,
# each with vds less vdsat in V.
def saturation_margins(devices, instance, prefixes):
    margins = {}
    for name, values in devices.items():
        parts = name.split(".")
        if len(parts) < 3 or parts[1] != instance:
            continue
        own = parts[2]
        if not any(own.startswith(prefix) for prefix in prefixes):
            continue
        if "vds" not in values or "vdsat" not in values:
            raise MeasureError(f"{name}: vds or vdsat missing from the table")
        margins[own] = values["vds"] - values["vdsat"]
    return margins


# NOISE

def integrated_noise_uv(freq, density, f_start, f_stop, squared=False):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or density.size != freq.size:
        raise MeasureError("noise needs at least two sweep points")
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    psd = density if squared else density ** 2
    if not 0 < f_start < f_stop:
        raise MeasureError(f"noise band {f_start:g} to {f_stop:g} Hz is not a band")
    tolerance = 1e-9
    if f_start < freq[0] * (1 - tolerance) or f_stop > freq[-1] * (1 + tolerance):
        raise MeasureError(
            f"noise band {f_start:g} to {f_stop:g} Hz exceeds the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    # band edges off the grid
    f_start = max(f_start, freq[0])
    f_stop = min(f_stop, freq[-1])
    inside = (freq > f_start) & (freq < f_stop)
    edges = np.interp(np.log([f_start, f_stop]), np.log(freq), psd)
    band_freq = np.concatenate(([f_start], freq[inside], [f_stop]))
    band_psd = np.concatenate(([edges[0]], psd[inside], [edges[1]]))

    return float(np.sqrt(_power_law_integral(band_freq, band_psd)) * 1e6)


# Each segment is integrated as a power law between its end points, which is
# exact for white, 1/f and 1/f^2 spectra; the trapezoid rule overstates the
# steep low-frequency end of a linear sweep by several percent.
def _power_law_integral(freq, psd):
    low, high = freq[:-1], freq[1:]
    start, stop = psd[:-1], psd[1:]
    total = 0.0
    for f1, f2, p1, p2 in zip(low, high, start, stop):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        ratio = np.log(f2 / f1)
        slope = np.log(p2 / p1) / ratio
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * ratio
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


# ngspice's noise2 plot, written by "print all": one total for each device,
# and one for each of its generators under the device's name plus a suffix.
# Devices inside subcircuits are joined by dots, top-level ones by underscores.
def device_noise(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            number_value = float(value)
        except ValueError:
            number_value = None
        if not equals or number_value is None or not math.isfinite(number_value):
            raise MeasureError(f"{path}:{number}: not a noise total in {line.strip()!r}")
        if name.startswith("inoise_total") and name != "inoise_total":
            totals[name[len("inoise_total") + 1:]] = number_value

    devices = {}
    for name, value in totals.items():
        generator = any(separator in name and name.rsplit(separator, 1)[0] in totals
                        for separator in "._")
        if not generator:
            devices[name] = value
    if not devices:
        raise MeasureError(f"{path}: no device noise totals")
    return devices


def top_contributors(contributions, count=3):
    pairs = list(contributions.items() if isinstance(contributions, dict) else contributions)
    if not pairs:
        raise MeasureError("no noise contributions given")
    for name, value in pairs:
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise contribution of {name} is {value}")
    return sorted(pairs, key=lambda pair: pair[1], reverse=True)[:count]


# TRANSIENT SINE GAIN

class SineFit(NamedTuple):
    amplitude: float
    phase_deg: float
    offset: float
    drift: float
    residual: float


class SineGain(NamedTuple):
    gain_db: float
    residual_in: float
    residual_out: float


def _window(time, start, stop, freq):
    time = np.asarray(time, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 5:
        raise MeasureError(f"fewer than five samples between {start:g} and {stop:g} s")
    span = time[mask][-1] - time[mask][0]
    if span * freq < 2:
        raise MeasureError(f"window of {span:g} s holds {span * freq:.2f} periods at {freq:g} Hz, "
                           "at least two are needed")
    return mask


# Every sample weighs its share of the time axis, because the simulator
# crowds steps around edges and a fit should follow time.
def time_weights(time):
    weight = np.empty_like(time)
    steps = np.diff(time)
    weight[0] = steps[0] / 2
    weight[-1] = steps[-1] / 2
    weight[1:-1] = (steps[1:] + steps[:-1]) / 2
    return weight


# Least squares on the columns of a basis, each sample weighted by its time.
def weighted_fit(time, signal, columns):
    basis = np.column_stack(columns)
    root = np.sqrt(time_weights(time))
    coefficients, *_ = np.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)
    return coefficients, basis


def fit_sine(time, signal, freq):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")

    omega = 2 * np.pi * freq
    centre = 0.5 * (time[0] + time[-1])
    coefficients, basis = weighted_fit(time, signal, [np.cos(omega * time), np.sin(omega * time),
                                                      np.ones_like(time), time - centre])
    cosine, sine, offset, drift = coefficients

    weight = time_weights(time)
    error = signal - basis @ coefficients
    residual = float(np.sqrt(np.sum(weight * error ** 2) / np.sum(weight)))
    amplitude = float(np.hypot(cosine, sine))
    phase = float(np.degrees(np.arctan2(-sine, cosine)))
    return SineFit(amplitude, phase, float(offset), float(drift), residual)


def sine_gain(time, vin, vout, freq, start=None, stop=None):
    if freq <= 0:
        raise MeasureError(f"sine frequency {freq:g} Hz is not positive")
    mask = _window(time, start, stop, freq)
    time = np.asarray(time, dtype=float)[mask]
    fit_in = fit_sine(time, np.asarray(vin, dtype=float)[mask], freq)
    fit_out = fit_sine(time, np.asarray(vout, dtype=float)[mask], freq)
    if fit_in.amplitude == 0 or fit_out.amplitude == 0:
        raise MeasureError("no sine found at the input or the output")
    return SineGain(float(20 * np.log10(fit_out.amplitude / fit_in.amplitude)),
                    fit_in.residual / fit_in.amplitude,
                    fit_out.residual / fit_out.amplitude)


# CMRR

def cmrr_db(differential_gain, common_gain):
    differential = abs(complex(differential_gain))
    common = abs(complex(common_gain))
    if differential == 0 or common == 0 or not math.isfinite(differential + common):
        raise MeasureError(f"CMRR undefined for gains {differential_gain} and {common_gain}")
    return 20 * math.log10(differential / common)


# COMMON-MODE RANGE

# Amplitudes of several sines fitted together with an offset and a drift, so
# that each tone is read without leakage from the others.
def tone_amplitudes(time, signal, freqs):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2 * len(freqs) + 3:
        raise MeasureError("too few samples for the tones")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")

    centre = 0.5 * (time[0] + time[-1])
    columns = []
    for freq in freqs:
        omega = 2 * np.pi * freq
        columns += [np.cos(omega * time), np.sin(omega * time)]
    coefficients, _ = weighted_fit(time, signal, columns + [np.ones_like(time), time - centre])
    return [float(np.hypot(coefficients[2 * index], coefficients[2 * index + 1]))
            for index in range(len(freqs))]


class CommonModeRange(NamedTuple):
    cmrr_db: float
    common_gain_db: float
    differential_gain_db: float


def common_mode_range(time, common_in, differential_in, out, common_freq, differential_freq,
                      start=None, stop=None):
    if common_freq <= 0 or differential_freq <= 0 or common_freq == differential_freq:
        raise MeasureError("the two tones need distinct positive frequencies")
    mask = _window(time, start, stop, min(common_freq, differential_freq))
    time = np.asarray(time, dtype=float)[mask]
    freqs = (common_freq, differential_freq)
    common_amplitude = tone_amplitudes(time, np.asarray(common_in, dtype=float)[mask], freqs)[0]
    differential_amplitude = tone_amplitudes(time, np.asarray(differential_in, dtype=float)[mask], freqs)[1]
    out_common, out_differential = tone_amplitudes(time, np.asarray(out, dtype=float)[mask], freqs)
    if min(common_amplitude, differential_amplitude, out_common, out_differential) <= 0:
        raise MeasureError("a tone is missing at the input or the output")
    common_gain = out_common / common_amplitude
    differential_gain = out_differential / differential_amplitude
    return CommonModeRange(float(20 * np.log10(differential_gain / common_gain)),
                           float(20 * np.log10(common_gain)),
                           float(20 * np.log10(differential_gain)))


# WINDOW MEANS AND STEPS

# A table of time and one or more signals, with the scale repeated before every
# signal or written once.
def read_signals(path):
    table = read_table(path)
    columns = table.shape[1]
    if columns < 2:
        raise MeasureError(f"{path}: no signal beside the time")
    repeated = columns % 2 == 0 and all(np.array_equal(table[:, column], table[:, 0])
                                        for column in range(2, columns, 2))
    return _split_vectors(table, "r" * (columns // 2 if repeated else columns - 1), path)


def window_mean(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or signal.size != time.size:
        raise MeasureError("a window mean needs at least two samples of time and signal")
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    tolerance = 1e-9 * (time[-1] - time[0])
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise MeasureError(
            f"window {start:g} to {stop:g} s exceeds the table, {time[0]:g} to {time[-1]:g} s")
    start = max(start, time[0])
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")

    # Trapezoids in time, with the window edges interpolated, because the
    # simulator crowds samples around edges.
    edges = np.interp([start, stop], time, signal)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_signal = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    area = np.sum(0.5 * (window_signal[1:] + window_signal[:-1]) * np.diff(window_time))
    return float(area / (stop - start))


def step_height(time, signal, before, after):
    if before[1] > after[0]:
        raise MeasureError(f"the window before the step ends at {before[1]:g} s, "
                           f"later than the window after it starts, {after[0]:g} s")
    return window_mean(time, signal, *after) - window_mean(time, signal, *before)


def ratio_db(top, bottom):
    if top == 0 or bottom == 0 or not math.isfinite(top + bottom):
        raise MeasureError(f"no ratio in dB of {top:g} to {bottom:g}")
    return 20 * math.log10(abs(top) / abs(bottom))


# HARMONIC DISTORTION

class Harmonics(NamedTuple):
    amplitudes: np.ndarray
    offset: float
    start: float
    stop: float


# The window is cut back from its stop to a whole number of periods, so that
# neither the fit nor a mean over it depends on where the sine phase falls.
def whole_periods(time, freq, start, stop):
    time = np.asarray(time, dtype=float)
    if freq <= 0:
        raise MeasureError(f"sine frequency {freq:g} Hz is not positive")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    tolerance = 1e-9 * (time[-1] - time[0])
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise MeasureError(
            f"window {start:g} to {stop:g} s exceeds the table, {time[0]:g} to {time[-1]:g} s")
    periods = math.floor((stop - start) * freq + 1e-6)
    if periods < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no whole period at {freq:g} Hz")
    return stop - periods / freq, stop


def fit_harmonics(time, signal, freq, count, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if count < 2:
        raise MeasureError(f"{count} harmonics leave nothing to set against the fundamental")
    start, stop = whole_periods(time, freq, start, stop)
    mask = (time >= start - 1e-12) & (time <= stop + 1e-12)
    samples_per_period = np.count_nonzero(mask) / ((stop - start) * freq)
    if samples_per_period < 4 * count:
        raise MeasureError(f"{samples_per_period:.1f} samples a period cannot resolve "
                           f"harmonic {count} of {freq:g} Hz")
    time = time[mask]
    signal = signal[mask]

    # a drift term, so that a settling mean does not leak into the harmonics
    omega = 2 * np.pi * freq
    centre = 0.5 * (time[0] + time[-1])
    columns = [np.ones_like(time), time - centre]
    for order in range(1, count + 1):
        columns += [np.cos(order * omega * time), np.sin(order * omega * time)]
    coefficients, _ = weighted_fit(time, signal, columns)
    pairs = coefficients[2:].reshape(count, 2)
    return Harmonics(np.hypot(pairs[:, 0], pairs[:, 1]), float(coefficients[0]),
                     float(start), float(stop))


def thd_pct(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("distortion needs a fundamental and at least one harmonic")
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental found")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


# PULSE RECOVERY

# The sample in the window farthest from the baseline, less the baseline, so
# that the sign tells which way the pulse went.
def peak_excursion(time, signal, start, stop, baseline):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    excursion = signal[inside] - baseline
    return float(excursion[np.argmax(np.abs(excursion))])


# OPERATING POINT

# When Newton, gmin and source stepping all fail, ngspice takes the end of a
# 10 us transient as the operating point and says so in the log; a figure from
# that point is the ramp's, not the circuit's.
FALLBACK_MARKS = ("Transient op started", "operating point could not be simulated")


def op_converged(text):
    if not text.strip():
        raise MeasureError("the simulator's log is empty")
    if "Doing analysis" not in text:
        raise MeasureError("the simulator's log shows no analysis")
    return 0 if any(mark in text for mark in FALLBACK_MARKS) else 1


# OVERLOAD RECOVERY

# A logic flag is written as its share of the supply, so it is high from one
# half up. Anything far outside 0 to 1 is another signal in the wrong column.
def _check_flag(time, flag):
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if time.size < 2 or flag.size != time.size:
        raise MeasureError("a flag needs at least two samples of time and flag")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if flag.min() < -0.25 or flag.max() > 1.25:
        raise MeasureError(f"flag spans {flag.min():g} to {flag.max():g}, not a share of the supply")
    return time, flag


# Each stretch in which the flag is high, from its rise to its fall, both
# interpolated at one half. A stretch open at either end of the table starts at
# -inf or ends at +inf.
def high_intervals(time, flag):
    time, flag = _check_flag(time, flag)
    high = flag >= 0.5
    rise = -math.inf if high[0] else None
    intervals = []
    for index in np.nonzero(high[:-1] != high[1:])[0]:
        fraction = (0.5 - flag[index]) / (flag[index + 1] - flag[index])
        crossing = float(time[index] + fraction * (time[index + 1] - time[index]))
        if high[index + 1]:
            rise = crossing
        else:
            intervals.append((rise, crossing))
            rise = None
    if rise is not None:
        intervals.append((rise, math.inf))
    return intervals


def count_fires(time, flag, start, stop):
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    time, flag = _check_flag(time, flag)
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s exceeds the table, {time[0]:g} to {time[-1]:g} s")
    return sum(1 for rise, fall in high_intervals(time, flag) if rise < stop and fall > start)


# The level at the first rise of the flag within the window, to read where a
# ramp trips a detector.
def level_at_rise(time, level, flag, start, stop):
    time, flag = _check_flag(time, flag)
    level = np.asarray(level, dtype=float)
    if level.size != time.size:
        raise MeasureError("level and flag differ in length")
    rises = [rise for rise, _ in high_intervals(time, flag) if start <= rise <= stop]
    if not rises:
        raise MeasureError(f"the flag does not rise between {start:g} and {stop:g} s")
    return float(np.interp(rises[0], time, level))


# Time from since, when the flag must be high, to its next fall.
def hold_time(time, flag, since):
    for rise, fall in high_intervals(time, flag):
        if rise <= since < fall:
            if math.isinf(fall):
                raise MeasureError(f"the flag high at {since:g} s never falls")
            return fall - since
    raise MeasureError(f"the flag is low at {since:g} s")


# Time from the end of a spike to the fall of the flag that it raised. The spike may end before
# the comparators answer, so the flag must rise between its start and 100 us after its end; a
# flag still high from an earlier trip is not the spike's.
def spike_hold(time, flag, start, stop, answer=100e-6):
    for rise, fall in high_intervals(time, flag):
        if start <= rise <= stop + answer:
            if math.isinf(fall):
                raise MeasureError(f"the flag raised by the spike at {start:g} s never falls")
            return fall - stop
    raise MeasureError(f"the flag does not rise within {answer:g} s of the spike at {start:g} s")


class Recovery(NamedTuple):
    shift: float
    start: float
    end: float
    release: float
    fires: int


# The overload is read from the drive: it lasts while the drive stands more than
# half its largest excursion from its level before, and one that lasts to the
# end of the table is a step that ends where it starts. The level after is the
# mean over length from delay after the later of that end and the last fall of
# the flag.
def recovery_shift(time, drive, out, flag, before, delay, length):
    time, flag = _check_flag(time, flag)
    drive = np.asarray(drive, dtype=float)
    out = np.asarray(out, dtype=float)
    if drive.size != time.size or out.size != time.size:
        raise MeasureError("drive, out and flag differ in length")
    if delay < 0 or length <= 0:
        raise MeasureError(f"delay {delay:g} s and length {length:g} s do not make a window")

    excursion = np.abs(drive - window_mean(time, drive, *before))
    peak = excursion.max()
    if peak == 0:
        raise MeasureError("no overload on the drive")
    events = high_intervals(time, excursion / peak)
    if len(events) != 1:
        raise MeasureError(f"{len(events)} overloads on the drive, expected one")
    start, end = events[0]
    if start < before[1]:
        raise MeasureError(f"the overload starts at {start:g} s, inside the window before it")
    if math.isinf(end):
        end = start

    fires = [(rise, fall) for rise, fall in high_intervals(time, flag) if fall > before[0]]
    if any(rise < before[1] for rise, _ in fires):
        raise MeasureError("the flag is high in the window before the overload")
    if any(math.isinf(fall) for _, fall in fires):
        raise MeasureError("the flag is still high at the end of the table")
    release = max((fall for _, fall in fires), default=end)

    after = max(end, release) + delay
    shift = window_mean(time, out, after, after + length) - window_mean(time, out, *before)
    return Recovery(float(shift), float(start), float(end), float(release), len(fires))


# CURRENTS BY CONNECTION

# Roles of the MOS devices of one subcircuit, found by their nets, so that a
# schematic and its extraction (whose devices are renumbered) read alike:
# tail (gate on vbp), output_p and output_n (a terminal on out, gate on a or b).
def device_roles(path, subckt):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    roles = {}
    inside = False
    for line in lines:
        tokens = line.lower().split()
        if not tokens:
            continue
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == subckt.lower()
            continue
        if tokens[0] == ".ends":
            inside = False
            continue
        if not inside or tokens[0][0] not in "xm" or len(tokens) < 6:
            continue
        drain, gate, source, _bulk, model = tokens[1:6]
        if "fet" not in model:
            continue
        if gate == "vbp":
            roles[tokens[0]] = "tail"
        elif "out" in (drain, source) and gate in ("a", "b"):
            roles[tokens[0]] = "output_p" if "pfet" in model else "output_n"
    if not roles:
        raise MeasureError(f"{path}: no tail or output device in subcircuit {subckt}")
    return roles


def role_currents(devices, roles, instance):
    totals = dict.fromkeys(("tail", "output_p", "output_n"), 0.0)
    found = dict.fromkeys(totals, 0)
    for name, values in devices.items():
        parts = name.lower().split(".")
        if len(parts) < 3 or parts[1] != instance.lower() or parts[2] not in roles:
            continue
        if "id" not in values:
            raise MeasureError(f"{name}: no drain current in the device table")
        role = roles[parts[2]]
        totals[role] += abs(values["id"])
        found[role] += 1
    missing = [role for role, count in found.items() if count == 0]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} device of {instance} in the device table")
    # the mean of the two output devices, so that a load current does not count
    return totals["tail"], 0.5 * (totals["output_p"] + totals["output_n"])


# COMMAND LINE

def _label(name, suffix):
    return f"{name}_{suffix}" if name else suffix


def _bands(args):
    freq, (gain,) = read_wrdata(args.file, ("r", "c"))
    result = band_edges(freq, gain)
    return [(_label(args.name, "gain_db"), result.gain_db),
            (_label(args.name, "f_low_hz"), result.f_low_hz),
            (_label(args.name, "f_high_hz"), result.f_high_hz),
            (_label(args.name, "f_low_bounded"), int(result.f_low_bounded))]


def _tian(args):
    if len(args.name) != len(args.files):
        raise MeasureError(f"{len(args.files)} tables but {len(args.name)} names")
    figures = []
    margins = []
    for path, name in zip(args.files, args.name):
        freq, vectors = read_wrdata(path, "cccc")
        result = phase_margin(freq, tian_loop_gain(*vectors))
        margins.append(result.pm_deg)
        figures += [(_label(name, "deg"), result.pm_deg),
                    (_label(name, "fc_hz"), result.fc_hz),
                    (_label(name, "crossings"), len(result.crossings)),
                    (_label(name, "multiple"), int(result.multiple))]
        for number, crossing in enumerate(result.crossings, start=1):
            figures.append((_label(name, f"cross{number}_hz"), crossing.freq_hz))
            figures.append((_label(name, f"cross{number}_deg"), crossing.margin_deg))
    if args.delta:
        if len(margins) < 2:
            raise MeasureError("a margin difference needs two tables")
        figures.append((_label(args.delta, "deg"), abs(margins[0] - margins[1])))
    return figures


def _opamp(args):
    if len(args.files) % 2:
        raise MeasureError("tables come in pairs, a Tian table and a gain table for each state")
    pairs = list(zip(args.files[0::2], args.files[1::2]))
    if len(args.name) != len(pairs):
        raise MeasureError(f"{len(pairs)} states but {len(args.name)} names")
    figures = []
    margins = []
    for (tian_path, gain_path), name in zip(pairs, args.name):
        freq, vectors = read_wrdata(tian_path, "cccc")
        keep = freq >= args.loop_start
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"{tian_path}: fewer than two points from {args.loop_start:g} Hz")
        loop_gain = tian_loop_gain(*(vector[keep] for vector in vectors))
        if loop_gain[0].real <= 0:
            raise MeasureError(f"{tian_path}: loop gain at {freq[keep][0]:g} Hz is not positive, "
                               "the feedback is not negative")
        margin = phase_margin(freq[keep], loop_gain)
        gain_freq, (out, inp, inn) = read_wrdata(gain_path, "ccc")
        open_loop = open_loop_gain(gain_freq, out, inp, inn)
        margins.append(margin.pm_deg)
        figures += [(f"pm_{name}_deg", margin.pm_deg),
                    (f"fc_{name}_hz", margin.fc_hz),
                    (f"crossings_{name}", len(margin.crossings)),
                    (f"gain_{name}_db", open_loop.gain_db),
                    (f"ugf_{name}_hz", open_loop.ugf_hz)]
    figures.append(("pm_deg", min(margins)))
    return figures


def _saturation(args):
    devices = read_show(args.file)
    figures = []
    worst = None
    groups = [(group, True) for group in args.group] + [(group, False) for group in args.edge or []]
    for (name, *prefixes), counted in groups:
        margins = saturation_margins(devices, args.instance, prefixes)
        if not margins:
            raise MeasureError(f"group {name}: no device of {' '.join(prefixes)} under {args.instance}")
        device = min(margins, key=margins.get)
        figures.append((f"sat_{name}_mv", 1e3 * margins[device]))
        args.notes.append(f"{name}: least margin in {device}")
        if counted and (worst is None or margins[device] < worst[1]):
            worst = (device, margins[device])
    figures.append(("sat_min_mv", 1e3 * worst[1]))
    args.notes.append(f"least margin of all: {worst[0]}")
    return figures


def _ratio(args):
    roles = device_roles(args.netlist, args.subckt)
    tail_wb, output_wb = role_currents(read_show(args.wide), roles, args.instance)
    tail_lp, output_lp = role_currents(read_show(args.low), roles, args.instance)
    for name, value in (("tail_lp", tail_lp), ("output_lp", output_lp)):
        if value == 0:
            raise MeasureError(f"{name} current is zero")
    tail_ratio = tail_wb / tail_lp
    output_ratio = output_wb / output_lp
    return [("tail_wb_ua", 1e6 * tail_wb), ("tail_lp_ua", 1e6 * tail_lp),
            ("output_wb_ua", 1e6 * output_wb), ("output_lp_ua", 1e6 * output_lp),
            ("tail_ratio", tail_ratio), ("output_ratio", output_ratio),
            ("ratio_mismatch_pct", 100 * abs(output_ratio / tail_ratio - 1))]


def _noise(args):
    freq, (density,) = read_wrdata(args.file, "r")
    band = args.band or (freq[0], freq[-1])
    figures = [(_label(args.name, "uv"), integrated_noise_uv(freq, density, *band, squared=args.squared))]
    if args.contributors:
        ranked = top_contributors(device_noise(args.contributors))
        for rank, (device, value) in enumerate(ranked, start=1):
            args.notes.append(f"contributor {rank}: {device}")
            figures.append((_label(args.name, f"top{rank}_uv"), value * 1e6))
    return figures


def _sine(args):
    time, (vin, vout) = read_wrdata(args.file, "rr")
    result = sine_gain(time, vin, vout, args.freq, args.start, args.stop)
    return [(_label(args.name, "db"), result.gain_db),
            (_label(args.name, "residual_pct"), 100 * max(result.residual_in, result.residual_out))]


# Each run's table holds the output and then the input that drove it, so the
# two gains are normalised by their own drive.
def _cmrr(args):
    gains = []
    for path in (args.differential, args.common):
        _, (output, drive) = read_wrdata(path, "cc")
        if output.size != 1:
            raise MeasureError(f"{path}: CMRR takes one frequency point from each run")
        if drive[0] == 0:
            raise MeasureError(f"{path}: the input of the run is zero")
        gains.append(output[0] / drive[0])
    return [(_label(args.name, "db"), cmrr_db(*gains))]


def _cm_range(args):
    time, (common_in, differential_in, out) = read_wrdata(args.file, "rrr")
    result = common_mode_range(time, common_in, differential_in, out, args.common_freq,
                               args.differential_freq, args.start, args.stop)
    return [(_label(args.name, "cmrr_db"), result.cmrr_db),
            (_label(args.name, "common_gain_db"), result.common_gain_db),
            (_label(args.name, "differential_gain_db"), result.differential_gain_db)]


def _bounds(name, texts):
    try:
        return [float(text) for text in texts]
    except ValueError:
        raise MeasureError(f"window of {name}: {' '.join(texts)} are not times in s") from None


def _column(args):
    time, signals = read_signals(args.file)
    if not 1 <= args.column <= len(signals):
        raise MeasureError(f"{args.file}: no signal column {args.column}, it holds {len(signals)}")
    return time, signals[args.column - 1]


def _steps(args):
    if not args.level and not args.step:
        raise MeasureError("nothing to measure, give --level or --step")
    time, signal = _column(args)

    values = {}
    for name, *texts in args.level or []:
        values.setdefault(name, []).append(window_mean(time, signal, *_bounds(name, texts)))
    for name, *texts in args.step or []:
        bounds = _bounds(name, texts)
        values.setdefault(name, []).append(step_height(time, signal, bounds[:2], bounds[2:]))
    repeated = [name for name, found in values.items() if len(found) > 1]
    if repeated:
        raise MeasureError(f"{', '.join(repeated)} named more than once")
    values = {name: args.scale * found[0] for name, found in values.items()}

    figures = [(name, abs(value) if args.magnitude else value) for name, value in values.items()]
    if args.ratio:
        name, top, bottom = args.ratio
        for each in (top, bottom):
            if each not in values:
                raise MeasureError(f"ratio {name}: no step or level named {each}")
        figures.append((name, ratio_db(values[top], values[bottom])))
    return figures


def _distortion(args):
    time, signal = _column(args)
    result = fit_harmonics(time, signal, args.freq, args.harmonics, args.start, args.stop)
    figures = [(_label(args.name, "thd_pct"), thd_pct(result.amplitudes)),
               (_label(args.name, "fundamental_v"), float(result.amplitudes[0]))]
    if args.baseline:
        before = window_mean(time, signal, *args.baseline)
        after = window_mean(time, signal, result.start, result.stop)
        figures.append((_label(args.name, "mean_shift_mv"), abs(after - before) * 1e3))
    return figures


def _pulse(args):
    time, signal = _column(args)
    if args.gain == 0 or not math.isfinite(args.gain):
        raise MeasureError(f"gain {args.gain:g} cannot refer the baseline to the input")
    if args.before[1] > args.during[0] or args.during[1] > args.after[0]:
        raise MeasureError("windows must run before, during, then after the pulse")
    before = window_mean(time, signal, *args.before)
    shift = step_height(time, signal, args.before, args.after)
    return [(_label(args.name, "baseline_uv"), abs(shift / args.gain) * 1e6),
            (_label(args.name, "peak_v"), peak_excursion(time, signal, *args.during, before))]


def _window_edges(args):
    time, (level, flag, current) = read_wrdata(args.file, "rrr")
    holds = []
    figures = []
    for side, (start, stop) in (("high", args.high), ("low", args.low)):
        figures.append((f"window_{side}_v", level_at_rise(time, level, flag, start, stop)))
        holds.append((side, 1e6 * hold_time(time, flag, stop)))
    for index, (start, stop) in enumerate(args.spike or []):
        side = "spike" if index == 0 else f"spike{index + 1}"
        holds.append((side, 1e6 * spike_hold(time, flag, start, stop)))
    figures += [(f"hold_{side}_us", value) for side, value in holds]
    figures += [("hold_min_us", min(value for _, value in holds)),
                ("hold_max_us", max(value for _, value in holds)),
                ("idle_ua", 1e6 * window_mean(time, current, *args.idle))]
    return figures


def _recovery(args):
    time, (drive, out, flag) = read_wrdata(args.file, "rrr")
    if args.gain == 0 or not math.isfinite(args.gain):
        raise MeasureError(f"gain {args.gain:g} cannot refer the shift to the input")
    result = recovery_shift(time, drive, out, flag, args.before, args.delay, args.length)
    scale = {"uv": 1e6, "mv": 1e3}[args.unit]
    return [(_label(args.name, f"shift_{args.unit}"), abs(result.shift / args.gain) * scale),
            (_label(args.name, "release_ms"), 1e3 * (max(result.end, result.release) - result.end)),
            (_label(args.name, "fires"), result.fires)]


def _fires(args):
    time, signal = _column(args)
    stop = time[-1] if args.stop is None else args.stop
    return [(_label(args.name, "fires"), count_fires(time, signal, args.start, stop))]


def _converged(args):
    path = Path(args.file)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return [("op_converged", op_converged(path.read_text(errors="replace")))]


def _parser():
    parser = argparse.ArgumentParser(prog="measure.py",
                                     description="Figures from ngspice wrdata tables.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    bands = kinds.add_parser("bands", help="midband gain and -3 dB corners from an AC sweep")
    bands.add_argument("file")
    bands.add_argument("--name", default="", help="leading part of every figure name")
    bands.set_defaults(run=_bands)

    tian = kinds.add_parser("tian", help="phase margin from the two Tian probe runs")
    tian.add_argument("files", nargs="+", metavar="file")
    tian.add_argument("--name", nargs="+", default=["pm"], help="leading part of each table's figure names")
    tian.add_argument("--delta", help="name of the margin difference of the first two tables")
    tian.set_defaults(run=_tian)

    opamp = kinds.add_parser("opamp", help="phase margin, open-loop gain and unity-gain frequency of the op-amp")
    opamp.add_argument("files", nargs="+", metavar="file",
                       help="a Tian table (v and i of both runs) and a gain table (out, inp, inn) for each state")
    opamp.add_argument("--name", nargs="+", required=True, help="one name a state")
    opamp.add_argument("--loop-start", type=float, default=1.0,
                       help="lowest frequency of the loop gain in Hz, above the pseudo-resistor corner")
    opamp.set_defaults(run=_opamp)

    saturation = kinds.add_parser("saturation", help="least vds less vdsat of groups of devices in mV")
    saturation.add_argument("file", help="device table written by ngspice's show")
    saturation.add_argument("--instance", required=True, help="instance whose devices are judged")
    saturation.add_argument("--group", nargs="+", action="append", required=True, metavar="NAME_AND_PREFIXES",
                            help="a figure name, then the device name prefixes of the group")
    saturation.add_argument("--edge", nargs="+", action="append", metavar="NAME_AND_PREFIXES",
                            help="a group printed on its own and left out of the least margin")
    saturation.set_defaults(run=_saturation)

    ratio = kinds.add_parser("ratio", help="tail and output-stage currents in both modes and their ratios")
    ratio.add_argument("netlist", help="netlist that holds the subcircuit as simulated")
    ratio.add_argument("wide", help="device table written by ngspice's show, wide-band mode")
    ratio.add_argument("low", help="device table written by ngspice's show, low-power mode")
    ratio.add_argument("--subckt", default="opamp")
    ratio.add_argument("--instance", required=True, help="instance of the subcircuit in the deck")
    ratio.set_defaults(run=_ratio)

    noise = kinds.add_parser("noise", help="integrated input-referred noise in uVrms")
    noise.add_argument("file")
    noise.add_argument("--band", nargs=2, type=float, metavar=("F_START", "F_STOP"),
                       help="default: the whole sweep")
    noise.add_argument("--contributors", help="noise2 totals printed by ngspice, to rank devices")
    noise.add_argument("--squared", action="store_true", help="density is in V^2/Hz, not V/sqrt(Hz)")
    noise.add_argument("--name", default="noise", help="leading part of every figure name")
    noise.set_defaults(run=_noise)

    cmrr = kinds.add_parser("cmrr", help="common-mode rejection from a differential and a common-mode run, "
                                         "each table holding the output and the input")
    cmrr.add_argument("differential")
    cmrr.add_argument("common")
    cmrr.add_argument("--name", default="cmrr", help="leading part of every figure name")
    cmrr.set_defaults(run=_cmrr)

    sine = kinds.add_parser("sine", help="gain of a sine from a transient")
    sine.add_argument("file")
    sine.add_argument("--freq", type=float, required=True, help="sine frequency in Hz")
    sine.add_argument("--start", type=float, help="window start in s")
    sine.add_argument("--stop", type=float, help="window stop in s")
    sine.add_argument("--name", default="gain", help="leading part of every figure name")
    sine.set_defaults(run=_sine)

    cm_range = kinds.add_parser("cm_range", help="CMRR from a common-mode and a differential tone in one transient")
    cm_range.add_argument("file", help="time, common-mode input, differential input and output")
    cm_range.add_argument("--common-freq", type=float, required=True, help="common-mode tone in Hz")
    cm_range.add_argument("--differential-freq", type=float, required=True, help="differential tone in Hz")
    cm_range.add_argument("--start", type=float, help="window start in s")
    cm_range.add_argument("--stop", type=float, help="window stop in s")
    cm_range.add_argument("--name", default="cm", help="leading part of every figure name")
    cm_range.set_defaults(run=_cm_range)

    steps = kinds.add_parser("steps", help="window means and steps between them from a transient")
    steps.add_argument("file")
    steps.add_argument("--level", nargs=3, action="append", metavar=("NAME", "START", "STOP"),
                       help="mean over a window in s")
    steps.add_argument("--step", nargs=5, action="append",
                       metavar=("NAME", "BEFORE_START", "BEFORE_STOP", "AFTER_START", "AFTER_STOP"),
                       help="mean over the window after less that over the window before, in s")
    steps.add_argument("--column", type=int, default=1, help="signal column after the time, from 1")
    steps.add_argument("--scale", type=float, default=1.0, help="factor on every level and step")
    steps.add_argument("--magnitude", action="store_true", help="print levels and steps unsigned")
    steps.add_argument("--ratio", nargs=3, metavar=("NAME", "TOP", "BOTTOM"),
                       help="20 log10 |TOP/BOTTOM| of two named levels or steps")
    steps.set_defaults(run=_steps)

    distortion = kinds.add_parser("distortion", help="harmonic distortion and mean shift of a sine from a transient")
    distortion.add_argument("file")
    distortion.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    distortion.add_argument("--start", type=float, help="window start in s, moved later to a whole period")
    distortion.add_argument("--stop", type=float, help="window stop in s")
    distortion.add_argument("--harmonics", type=int, default=5, help="highest harmonic in the fit")
    distortion.add_argument("--baseline", nargs=2, type=float, metavar=("START", "STOP"),
                            help="window before the sine, in s, for the mean shift")
    distortion.add_argument("--column", type=int, default=1, help="signal column after the time, from 1")
    distortion.add_argument("--name", default="", help="leading part of every figure name")
    distortion.set_defaults(run=_distortion)

    pulse = kinds.add_parser("pulse", help="input-referred baseline shift and peak of a pulse response")
    pulse.add_argument("file")
    pulse.add_argument("--before", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                       help="baseline window ahead of the pulse, in s")
    pulse.add_argument("--during", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                       help="window holding the pulse, in s")
    pulse.add_argument("--after", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                       help="baseline window after the pulse, in s")
    pulse.add_argument("--gain", type=float, default=100.0, help="gain that refers the shift to the input")
    pulse.add_argument("--column", type=int, default=1, help="signal column after the time, from 1")
    pulse.add_argument("--name", default="", help="leading part of every figure name")
    pulse.set_defaults(run=_pulse)

    window = kinds.add_parser("window", help="window edges, hold times and idle current of the overload detector")
    window.add_argument("file", help="time, out less vcm, settle as a share of the supply, supply current")
    window.add_argument("--high", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                        help="ramp of out above vcm, in s; out returns to vcm at STOP")
    window.add_argument("--low", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                        help="ramp of out below vcm, in s; out returns to vcm at STOP")
    window.add_argument("--idle", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                        help="window of the idle current, in s")
    window.add_argument("--spike", nargs=2, type=float, action="append", metavar=("START", "STOP"),
                        help="brief excursion of out past an edge, in s; its hold counts from STOP; "
                        "may be given again, and the later ones are named spike2, spike3 and so on")
    window.set_defaults(run=_window_edges)

    recovery = kinds.add_parser("recovery", help="shift of out after an overload, taken after recover lets go")
    recovery.add_argument("file", help="time, differential drive, out, recover's flag as a share of the supply")
    recovery.add_argument("--before", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                          help="baseline window ahead of the overload, in s")
    recovery.add_argument("--delay", type=float, required=True,
                          help="from the later of the overload's end and recover's release to the window after, in s")
    recovery.add_argument("--length", type=float, default=5e-3, help="length of the window after, in s")
    recovery.add_argument("--gain", type=float, default=1.0, help="gain that refers the shift to the input")
    recovery.add_argument("--unit", choices=("uv", "mv"), default="uv")
    recovery.add_argument("--name", default="", help="leading part of every figure name")
    recovery.set_defaults(run=_recovery)

    fires = kinds.add_parser("fires", help="number of times a flag is high within a window")
    fires.add_argument("file", help="time and flags, each a share of the supply")
    fires.add_argument("--start", type=float, required=True, help="window start in s")
    fires.add_argument("--stop", type=float, help="window stop in s, default the end of the table")
    fires.add_argument("--column", type=int, default=1, help="signal column after the time, from 1")
    fires.add_argument("--name", default="recover", help="leading part of the figure name")
    fires.set_defaults(run=_fires)

    converged = kinds.add_parser("converged", help="1 when the simulator's log shows an operating point "
                                 "solved without its transient fallback, else 0")
    converged.add_argument("file", help="the simulator's log")
    converged.set_defaults(run=_converged)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    args.notes = []
    try:
        figures = args.run(args)
    except (MeasureError, OSError) as error:
        print(f"measure.py {args.kind}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for note in args.notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
