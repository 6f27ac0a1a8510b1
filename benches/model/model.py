#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

BLOCKS_DECK = ROOT / "benches/model/blocks.sp"
MODEL_DECK = ROOT / "benches/model/channel_model.sp"
AC_DECK = ROOT / "benches/ac.sp"
STATIC_INCLUDE = ROOT / "benches/channel_static.inc"
CHANNEL = ROOT / "spice/biopreamp.spice"
MODEL_SOURCE = ROOT / "model/biopreamp.va"
MIM = "sky130_fd_pr__cap_mim_m3_1"
TIMEOUT_S = 1500

# Frequencies at which the element and capacitor figures are read. The element's own
# capacitance is femtofarads, so its conductance is taken where that is negligible.
CONDUCTANCE_HZ = 1e-3
CAPACITANCE_HZ = 100.0
AMP_INPUT_HZ = 1e3
NOISE_BAND_HZ = (0.5, 2e3)


class ModelError(Exception):
    pass


# NETLIST
def subckt_lines(text, name):
    lines = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if fields[:1] == [".ends"]:
                return lines
    raise ModelError(f"no complete subcircuit {name} in {CHANNEL}")


def subckt_names(text):
    return {line.split()[1] for line in text.splitlines() if line.split()[:1] == [".subckt"]}


def companion_subckts(netlist_text):
    # Files of the channel can hold subcircuits beside the listed cell (tgate_n beside tgate).
    # signoff serves only the listed ones, so the rest come from the channel's own includes.
    present = subckt_names(netlist_text)
    lines = []
    for line in CHANNEL.read_text().splitlines():
        fields = line.split()
        if fields[:1] != [".include"]:
            continue
        text = (CHANNEL.parent / fields[1]).read_text()
        for name in sorted(subckt_names(text) - present):
            lines += subckt_lines(text, name)
    return lines


# The array's units by their nodes, top plate first. Other capacitors of the channel's files,
# such as recover's stretcher, are not part of it.
ARRAY_PAIRS = {"input_p": ("p", "inp"), "input_n": ("n", "inn"), "feedback": ("n", "out"),
               "test": ("n", "tb"), "p_to_vcm": ("p", "vcm")}


def capacitor_array(lines):
    units = {}
    size = None
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or fields[3] != MIM:
            continue
        if (fields[1], fields[2]) not in ARRAY_PAIRS.values():
            continue
        geometry = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        if "m" in geometry or "mult" in geometry:
            raise ModelError(f"multiplied capacitor unit: {line}")
        this_size = (float(geometry["w"]), float(geometry["l"]))
        if size is not None and this_size != size:
            raise ModelError(f"capacitor units differ in size: {size} and {this_size}")
        size = this_size
        pair = (fields[1], fields[2])
        units[pair] = units.get(pair, 0) + 1

    counts = {name: units.get(pair, 0) for name, pair in ARRAY_PAIRS.items()}
    if size is None or min(counts.values()) == 0:
        raise ModelError(f"capacitor array not recognised in the channel: {units}")
    if counts["input_p"] != counts["input_n"]:
        raise ModelError(f"input capacitors differ: {counts['input_p']} on p, {counts['input_n']} on n")
    return counts, size


# SIMULATION
def run_ngspice(deck, work):
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck}: ngspice ran past {TIMEOUT_S} s")
    (work / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|simulation\(s\) aborted|singular matrix|timestep too small",
                           line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise ModelError(f"{deck}: ngspice failed (exit {result.returncode}): "
                         + "; ".join(failed[:3]))
    return result.stdout


def printed_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"unreadable figure line: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"ngspice printed no {', '.join(missing)}")
    return figures


def deck_with_cells(title, header, netlist, body):
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ""])


# BLOCK FIGURES
def value_at(freq, vector, target):
    index = int(np.argmin(np.abs(np.log(freq / target))))
    if abs(math.log(freq[index] / target)) > 0.2:
        raise ModelError(f"no sweep point near {target:g} Hz")
    return vector[index]


def fit_noise(freq, density, band):
    # least squares of S(f) = white + flicker / f, each point weighted by its own level, with
    # neither term below zero: where the joint fit makes one negative, the other is fitted alone
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    keep = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(keep) < 4 or not np.all(np.isfinite(power[keep])) or np.any(power[keep] <= 0):
        raise ModelError("noise spectrum has too few finite points in the fit band")
    basis = np.column_stack([np.ones(np.count_nonzero(keep)), 1 / freq[keep]]) / power[keep, None]
    target = np.ones(np.count_nonzero(keep))
    (white, flicker), *_ = np.linalg.lstsq(basis, target, rcond=None)
    if white < 0:
        white, flicker = 0.0, float(np.linalg.lstsq(basis[:, 1:], target, rcond=None)[0][0])
    elif flicker < 0:
        white, flicker = float(np.linalg.lstsq(basis[:, :1], target, rcond=None)[0][0]), 0.0
    if not white + flicker > 0:
        raise ModelError(f"noise fit gave no positive term: white {white:g}, flicker {flicker:g}")
    return float(white), float(flicker)


def swing(low, high, mode):
    if not high - low > 0.5:
        raise ModelError(f"output of the {mode} op-amp swings only {low:.3f} to {high:.3f} V")
    return low, high


def block_parameters(work, header, netlist, unit):
    body = BLOCKS_DECK.read_text().splitlines()
    marker = body.index("vunit unit_top 0 dc 0 ac 1")
    body.insert(marker, f"xunit unit_top 0 {MIM} w={unit[0]:g} l={unit[1]:g}")
    deck = work / "blocks.sp"
    # the element's gate bias, prbias, sits in the element's file beside the listed pseudores
    companions = companion_subckts(Path(netlist).read_text())
    deck.write_text(deck_with_cells(body[0], header, netlist, companions + body[1:]))
    printed = printed_figures(run_ngspice(deck, work), [
        "idd_wide_a", "idd_low_a", "vcm_ratio",
        "swing_high_wide", "swing_low_wide", "swing_high_low", "swing_low_low"])

    parameters = {"idd_wb": printed["idd_wide_a"], "idd_lp": printed["idd_low_a"],
                  "vcm_ratio": printed["vcm_ratio"]}
    for mode, suffix in (("wide", "wb"), ("low", "lp")):
        freq, (out, inp, inn, current) = measure.read_wrdata(work / f"open_{mode}.txt", "cccc")
        open_loop = measure.open_loop_gain(freq, out, inp, inn)
        parameters[f"a0_{suffix}"] = 10 ** (open_loop.gain_db / 20)
        parameters[f"gbw_{suffix}"] = open_loop.ugf_hz
        if mode == "wide":
            parameters["camp"] = abs(value_at(freq, current, AMP_INPUT_HZ).imag) / (2 * math.pi * AMP_INPUT_HZ)

        noise_freq, (density,) = measure.read_wrdata(work / f"noise_{mode}.txt", "r")
        band = (NOISE_BAND_HZ[0], min(NOISE_BAND_HZ[1], open_loop.ugf_hz / 10))
        parameters[f"white_{suffix}"], parameters[f"flicker_{suffix}"] = fit_noise(noise_freq, density, band)

        low, high = swing(printed[f"swing_low_{mode}"], printed[f"swing_high_{mode}"], mode)
        parameters["vout_low"] = max(parameters.get("vout_low", low), low)
        parameters["vout_high"] = min(parameters.get("vout_high", high), high)

    freq, (element, closed, unit_current) = measure.read_wrdata(work / "element.txt", "ccc")
    # the return sources carry the element current out of b, so the admittance is their negative
    admittance = -element
    parameters["gpr"] = float(value_at(freq, admittance, CONDUCTANCE_HZ).real)
    parameters["cpr"] = float(value_at(freq, admittance, CAPACITANCE_HZ).imag) / (2 * math.pi * CAPACITANCE_HZ)
    parameters["gsettle"] = float(value_at(freq, -closed, CONDUCTANCE_HZ).real)
    unit_farad = abs(float(value_at(freq, unit_current, CAPACITANCE_HZ).imag)) / (2 * math.pi * CAPACITANCE_HZ)

    for name in ("gpr", "gsettle", "camp", "idd_wb", "idd_lp"):
        if not parameters[name] > 0:
            raise ModelError(f"{name} came out as {parameters[name]:g}, not positive")
    return parameters, unit_farad


# CHANNEL GAINS
def transistor_gain(work, header, netlist, channel_lines, mode):
    folder = work / f"transistor_mode{mode}"
    folder.mkdir(exist_ok=True)
    lines = AC_DECK.read_text().splitlines()
    body = [f".param mode={mode}", *channel_lines]
    for line in lines[1:]:
        fields = line.split()
        if fields[:1] == [".include"]:
            if fields[1].endswith("biopreamp.spice"):
                continue
            if fields[1].endswith("channel_static.inc"):
                line = f".include {STATIC_INCLUDE}"
        body.append(line)
    deck = folder / "ac.sp"
    deck.write_text(deck_with_cells(lines[0], header, netlist, body))
    run_ngspice(deck, folder)
    freq, (gain,) = measure.read_wrdata(folder / "ac.txt", "c")
    return measure.band_edges(freq, gain)


def compile_model(work):
    osdi = work / "biopreamp.osdi"
    try:
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        raise ModelError("openvaf is not installed")
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed: {result.stdout}{result.stderr}")
    return osdi


def model_card(parameters):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return f".model channel_model biopreamp_channel {values}"


def model_gains(work, osdi, parameters, vdd):
    lines = MODEL_DECK.read_text().splitlines()
    deck = work / "channel_model.sp"
    deck.write_text("\n".join([lines[0], ".control", f"pre_osdi {osdi}", ".endc",
                               f".param vdd={vdd}", model_card(parameters), *lines[1:], ""]))
    run_ngspice(deck, work)
    gains = {}
    for mode, suffix in (("wide", "wb"), ("low", "lp")):
        freq, (gain,) = measure.read_wrdata(work / f"model_{mode}.txt", "c")
        gains[suffix] = measure.band_edges(freq, gain)
    return gains


# FIGURES
def derive(work, header, netlist, vdd):
    channel_lines = subckt_lines(CHANNEL.read_text(), "channel")
    channel_lines = companion_subckts(Path(netlist).read_text()) + channel_lines
    counts, unit = capacitor_array(channel_lines)
    parameters, unit_farad = block_parameters(work, header, netlist, unit)
    parameters.update({
        "cin": counts["input_p"] * unit_farad,
        "cf": counts["feedback"] * unit_farad,
        "ctest": counts["test"] * unit_farad,
        "cdummy": (counts["p_to_vcm"] - counts["feedback"]) * unit_farad,
    })
    if parameters["cdummy"] < 0:
        raise ModelError("p has fewer units to vcm than n has to out")
    # The element's transfer admittance lags a little where its inner nodes load to the wells, so
    # its capacitance term can read slightly negative. Only a sum at or below zero is wrong.
    if not parameters["cf"] + parameters["cpr"] > 0:
        raise ModelError(f"feedback capacitance plus element term is not positive: "
                         f"{parameters['cf']:g} + {parameters['cpr']:g} F")
    transistor = {"wb": transistor_gain(work, header, netlist, channel_lines, 1),
                  "lp": transistor_gain(work, header, netlist, channel_lines, 0)}
    model = model_gains(work, compile_model(work), parameters, vdd)
    return parameters, unit_farad, transistor, model


def figures(parameters, unit_farad, transistor, model):
    rows = []
    for suffix in ("wb", "lp"):
        rows.append((f"gain_error_{suffix}_db", model[suffix].gain_db - transistor[suffix].gain_db))
    for suffix in ("wb", "lp"):
        rows += [
            (f"transistor_gain_{suffix}_db", transistor[suffix].gain_db),
            (f"model_gain_{suffix}_db", model[suffix].gain_db),
            (f"model_f_high_{suffix}_hz", model[suffix].f_high_hz),
            (f"transistor_f_high_{suffix}_hz", transistor[suffix].f_high_hz),
            (f"a0_{suffix}_db", 20 * math.log10(parameters[f"a0_{suffix}"])),
            (f"gbw_{suffix}_hz", parameters[f"gbw_{suffix}"]),
            (f"white_{suffix}_nv", 1e9 * math.sqrt(parameters[f"white_{suffix}"])),
            (f"flicker_{suffix}_nv", 1e9 * math.sqrt(parameters[f"flicker_{suffix}"])),
            (f"idd_{suffix}_ua", 1e6 * parameters[f"idd_{suffix}"]),
        ]
    rows += [
        ("model_f_low_wb_hz", model["wb"].f_low_hz),
        ("unit_capacitor_ff", 1e15 * unit_farad),
        ("cin_pf", 1e12 * parameters["cin"]),
        ("cf_ff", 1e15 * parameters["cf"]),
        ("camp_ff", 1e15 * parameters["camp"]),
        ("element_capacitance_ff", 1e15 * parameters["cpr"]),
        ("element_conductance_fs", 1e15 * parameters["gpr"]),
        ("settle_conductance_us", 1e6 * parameters["gsettle"]),
        ("vout_low_v", parameters["vout_low"]),
        ("vout_high_v", parameters["vout_high"]),
        ("vcm_ratio", parameters["vcm_ratio"]),
    ]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="derive the channel model's parameters at one corner "
                                     "and compare its midband gain with the transistors")
    parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"not set: {', '.join(missing)}")
        work = Path(os.environ["SIGNOFF_DIR"])
        work.mkdir(parents=True, exist_ok=True)
        if not shutil.which("ngspice"):
            raise ModelError("ngspice is not installed")
        parameters, unit_farad, transistor, model = derive(
            work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
        card = model_card(parameters)
        (work / "model_card.spice").write_text(card + "\n")
        for name, value in figures(parameters, unit_farad, transistor, model):
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
            print(f"{name} = {value:.6g}")
    except (ModelError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
