#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time as clock
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_table, window_mean  # noqa: E402


class VectorError(ValueError):
    pass


class RunError(RuntimeError):
    pass


# VECTOR FORMAT

# edge time of each pin in s
EDGES = {"vdd": 20e-6, "mode": 1e-9, "rst_n": 1e-9, "test_clk": 1e-9, "test_data": 1e-9, "atb": 1e-6}
LOGIC_PINS = ("mode", "rst_n", "test_clk", "test_data")
QUANTITIES = ("out", "idd")
LEVEL_RANGE = (0.0, 2.0)
TOLERANCE = 1e-12  # s, for times summed from the file

RESET_TIME = 200e-6
CLOCK_PERIOD = 100e-9
DATA_MARGIN = 10e-9
KEY = 0xA6
CODES = {0: "normal", 1: "inject", 2: "inputs shorted", 3: "bias monitor"}
INJECT = 1

# The test capacitor is one hundredth of the input capacitor and sits on n, so an atb step of
# V moves out by about -V.
TEST_RATIO = 100


@dataclass(frozen=True)
class Drive:
    time: float
    pin: str
    level: float | None  # V; None while the tester leaves atb open
    sensed: bool = False  # atb level is an offset from the tester's reading of atb
    line: int = 0

    @property
    def settled(self):
        return self.time + EDGES[self.pin]


@dataclass(frozen=True)
class Measure:
    time: float
    quantity: str
    duration: float
    line: int = 0

    @property
    def stop(self):
        return self.time + self.duration


@dataclass
class Vectors:
    path: Path
    drives: list = field(default_factory=list)
    measures: list = field(default_factory=list)

    def of(self, pin):
        return [drive for drive in self.drives if drive.pin == pin]

    def level(self, pin, time):
        level = None if pin == "atb" else 0.0
        for drive in self.of(pin):
            if drive.time > time:
                break
            level = drive.level
        return level

    def high(self, pin, time):
        return self.level(pin, time) > 0.5 * self.level("vdd", time)

    @property
    def stop(self):
        ends = [drive.settled for drive in self.drives] + [measure.stop for measure in self.measures]
        return max(ends)


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise VectorError(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise VectorError(f"{where}: {what} '{text}' is not finite")
    return value


def _level(pin, text, where):
    if pin == "atb" and text == "open":
        return None, False
    if pin == "atb" and text.startswith("sense"):
        offset = text[len("sense"):]
        if offset and offset[0] not in "+-":
            raise VectorError(f"{where}: atb level '{text}' is neither sense nor sense+OFFSET")
        value = _number(offset, "atb offset", where) if offset else 0.0
        if abs(value) > LEVEL_RANGE[1]:
            raise VectorError(f"{where}: atb offset {value:g} V is larger than {LEVEL_RANGE[1]:g} V")
        return value, True
    value = _number(text, "level", where)
    if not LEVEL_RANGE[0] <= value <= LEVEL_RANGE[1]:
        raise VectorError(f"{where}: level {value:g} V of {pin} is outside "
                          f"{LEVEL_RANGE[0]:g} to {LEVEL_RANGE[1]:g} V")
    return value, False


def read_vectors(path):
    path = Path(path)
    if not path.is_file():
        raise VectorError(f"{path}: no such vector file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise VectorError(f"{path}: not a text file") from None

    vectors = Vectors(path)
    last_time, last_line = -math.inf, 0
    seen = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        tokens = raw.split("#", 1)[0].split()
        if not tokens:
            continue
        where = f"{path}:{number}"
        if tokens[1:2] == ["measure"]:
            if len(tokens) != 4:
                raise VectorError(f"{where}: a measure line is TIME measure QUANTITY DURATION, "
                                  f"found '{raw.strip()}'")
        elif len(tokens) != 3:
            raise VectorError(f"{where}: a line is TIME PIN LEVEL, found '{raw.strip()}'")

        time = _number(tokens[0], "time", where)
        if time < 0:
            raise VectorError(f"{where}: time {time:g} s is negative")
        if time < last_time:
            raise VectorError(f"{where}: time {time:g} s is earlier than {last_time:g} s on line "
                              f"{last_line}; lines must be sorted by time")
        last_time, last_line = time, number

        if tokens[1] == "measure":
            quantity = tokens[2]
            if quantity not in QUANTITIES:
                raise VectorError(f"{where}: unknown quantity '{quantity}', known are {', '.join(QUANTITIES)}")
            duration = _number(tokens[3], "duration", where)
            if duration <= 0:
                raise VectorError(f"{where}: duration {duration:g} s is not positive")
            vectors.measures.append(Measure(time, quantity, duration, number))
            continue

        pin = tokens[1]
        if pin not in EDGES:
            raise VectorError(f"{where}: unknown pin '{pin}', pins are {', '.join(EDGES)}")
        level, sensed = _level(pin, tokens[2], where)
        if pin in seen and time < seen[pin].settled - TOLERANCE:
            raise VectorError(f"{where}: {pin} changes at {time:g} s, within the "
                              f"{EDGES[pin]:g} s edge that line {seen[pin].line} starts")
        drive = Drive(time, pin, level, sensed, number)
        seen[pin] = drive
        vectors.drives.append(drive)

    if not vectors.drives and not vectors.measures:
        raise VectorError(f"{path}: no vectors")
    if not any(drive.level for drive in vectors.of("vdd")):
        raise VectorError(f"{path}: vdd is never powered")
    if not vectors.measures:
        raise VectorError(f"{path}: nothing is measured")
    return vectors


# TEST PORT

@dataclass(frozen=True)
class PortState:
    time: float
    code: int
    settle: bool


# The register's states as the vectors should load them, from the levels at each rising
# test_clk edge. Reset clears the register to normal with settle off.
def decode_port(vectors):
    states = [PortState(0.0, 0, False)]
    window = 0
    clock_high, last_rise = False, None
    for drive in vectors.drives:
        if drive.pin == "rst_n" and not vectors.high("rst_n", drive.time):
            window = 0
            if states[-1].code or states[-1].settle:
                states.append(PortState(drive.time, 0, False))
        if drive.pin != "test_clk":
            continue
        rising = vectors.high("test_clk", drive.time) and not clock_high
        clock_high = vectors.high("test_clk", drive.time)
        if not rising:
            continue

        time = drive.time
        if last_rise is not None and time - last_rise < CLOCK_PERIOD - TOLERANCE:
            raise VectorError(f"{vectors.path}:{drive.line}: test_clk rises at {last_rise:g} s and "
                              f"again at {time:g} s, faster than 10 MHz")
        last_rise = time
        for data in vectors.of("test_data"):
            if abs(data.time - time) < DATA_MARGIN or data.time < time < data.settled:
                raise VectorError(f"{vectors.path}:{data.line}: test_data changes within "
                                  f"{DATA_MARGIN * 1e9:g} ns of the rising test_clk edge at {time:g} s")
        if not vectors.high("rst_n", time):
            continue

        window = ((window << 1) | int(vectors.high("test_data", time))) & 0x3FFF
        fields, check = (window >> 3) & 0x7, window & 0x7
        if window >> 6 == KEY and check == (~fields & 0x7):
            states.append(PortState(time, fields & 0x3, bool(fields & 0x4)))
    return states


def port_state(states, time):
    current = states[0]
    for state in states:
        if state.time > time:
            break
        current = state
    return current


# MEASUREMENT PLAN

@dataclass(frozen=True)
class Step:
    before: Measure
    after: Measure
    drive: Drive
    size: float  # V on atb


def wide_band(vectors, time):
    return vectors.high("mode", time)


def _describe(measure):
    return f"measure {measure.quantity} at {measure.time:g} s (line {measure.line})"


def _atb_reference(vectors, time):
    level, sensed = None, False
    for drive in vectors.of("atb"):
        if drive.time > time:
            break
        level, sensed = drive.level, drive.sensed
    return level, sensed


# A measure needs the channel out of reset, with rst_n held low for 200 us after the last change
# of the supply or the mode pin, and nothing driven during its window.
def check_window(vectors, states, measure):
    where = _describe(measure)
    for drive in vectors.drives:
        if drive.time < measure.stop - TOLERANCE and drive.settled > measure.time + TOLERANCE:
            raise VectorError(f"{where}: {drive.pin} changes inside the window (line {drive.line})")
    if not vectors.high("rst_n", measure.time):
        raise VectorError(f"{where}: rst_n is low")

    rises, falls = [], [0.0]
    was_high = False
    for drive in vectors.of("rst_n"):
        if drive.time > measure.time:
            break
        high = vectors.high("rst_n", drive.time)
        if high != was_high:
            (rises if high else falls).append(drive.time)
        was_high = high
    release, held_from = rises[-1], max(fall for fall in falls if fall <= rises[-1])
    changes = [drive for drive in vectors.drives
               if drive.pin in ("vdd", "mode") and drive.time < measure.stop - TOLERANCE]
    late = [drive for drive in changes if drive.time >= release]
    if late:
        raise VectorError(f"{where}: {late[0].pin} changes at {late[0].time:g} s with no reset after it")
    stable = max([drive.settled for drive in changes] + [held_from])
    if release - stable < RESET_TIME - TOLERANCE:
        raise VectorError(f"{where}: rst_n rises at {release:g} s, "
                          f"{(release - stable) * 1e6:.1f} us after the supply and mode pin are "
                          f"stable with rst_n low; the channel needs {RESET_TIME * 1e6:g} us")
    state = port_state(states, measure.time)
    if state.settle:
        raise VectorError(f"{where}: the test port holds the settle bit")
    return state


def plan(vectors):
    states = decode_port(vectors)
    supply, steps = [], []
    outputs = []
    for measure in vectors.measures:
        state = check_window(vectors, states, measure)
        if measure.quantity == "idd":
            if state.code != 0:
                raise VectorError(f"{_describe(measure)}: the test port holds {CODES[state.code]} mode, "
                                  f"and supply current is measured in normal mode")
            supply.append(measure)
        else:
            if state.code != INJECT:
                raise VectorError(f"{_describe(measure)}: the test port holds {CODES[state.code]} mode, "
                                  f"and the output is measured in inject mode")
            outputs.append(measure)

    paired = set()
    for before, after in zip(outputs, outputs[1:]):
        between = [drive for drive in vectors.drives
                   if before.stop - TOLERANCE <= drive.time < after.time - TOLERANCE]
        if len(between) != 1 or between[0].pin != "atb":
            continue
        where = f"{_describe(before)} and {_describe(after)}"
        drive = between[0]
        old_level, old_sensed = _atb_reference(vectors, before.time)
        if old_level is None or drive.level is None:
            raise VectorError(f"{where}: atb is open on one side of the step at {drive.time:g} s")
        if old_sensed != drive.sensed:
            raise VectorError(f"{where}: the atb step at {drive.time:g} s goes between a sensed and "
                              f"an absolute level, so its size is unknown")
        size = drive.level - old_level
        if abs(size) < 1e-6:
            raise VectorError(f"{where}: atb does not move at {drive.time:g} s")
        steps.append(Step(before, after, drive, size))
        paired.update((before, after))

    for measure in outputs:
        if measure not in paired:
            raise VectorError(f"{_describe(measure)}: no neighbouring measure out has a lone atb step "
                              f"between it and this one")
    return supply, steps


# SPICE DECK

def _pwl(points):
    text = []
    for time, value in points:
        text.append(f"{time:.12g} {value:.9g}")
    lines = [" ".join(text[index:index + 6]) for index in range(0, len(text), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def _waveform(vectors, pin):
    points = [(0.0, 0.0)]
    for drive in vectors.of(pin):
        if drive.time > points[-1][0]:
            points.append((drive.time, points[-1][1]))
        points.append((drive.settled, drive.level))
    return points


# Three tester controls, each 0 or 1: track (the hold capacitor follows atb), select (the drive
# adds the held reading) and connect (the 1 kOhm reaches atb). A step moves select and level
# together over the atb edge, so the drive ramps straight from one level to the next.
def _atb_sources(vectors):
    controls = {"track": [(0.0, 1.0)], "select": [(0.0, 0.0)], "connect": [(0.0, 0.0)], "level": [(0.0, 0.0)]}

    def move(name, start, end, value):
        points = controls[name]
        start = max(start, points[-1][0])
        end = max(end, start + 1e-12)
        points += [(start, points[-1][1]), (end, value)]

    was_open, was_sensed = True, False
    for drive in vectors.of("atb"):
        start, end = drive.time, drive.settled
        if drive.level is None:
            if not was_open:
                move("connect", start, start + 1e-9, 0.0)
                move("select", start + 1e-9, start + 2e-9, 0.0)
                move("track", start + 1e-9, start + 2e-9, 1.0)
        else:
            if drive.sensed and not was_sensed:
                move("track", start, start + 1e-9, 0.0)
            move("select", start, end, float(drive.sensed))
            move("level", start, end, drive.level)
            if was_open:
                move("connect", end, end + 1e-9, 1.0)
            if was_sensed and not drive.sensed:
                move("track", end, end + 1e-9, 1.0)
        was_open = drive.level is None
        was_sensed = drive.sensed and not was_open
    return [_cleaned(controls[name]) for name in ("track", "select", "connect", "level")]


def _cleaned(points):
    result = []
    for time, value in points:
        if result and time <= result[-1][0]:
            result[-1] = (result[-1][0], value)
        else:
            result.append((time, value))
    return result


def write_deck(vectors, corner, temp, register, pdk_root, stop, data_name):
    lib = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    supply = _waveform(vectors, "vdd")
    half = [(time, 0.5 * value) for time, value in supply]
    reference = [(time, 1e-6 if value > 0 else 0.0) for time, value in supply]
    track, select, connect, level = _atb_sources(vectors)
    logic = {pin: _waveform(vectors, pin) for pin in LOGIC_PINS}

    lines = [
        f"Production test of the biopreamp channel, vectors {vectors.path.name}",
        f".lib {lib} {corner}",
        f".include {cells}",
        f".include {ROOT / 'spice/biopreamp.spice'}",
        f".include {register}",
        f".temp {temp:g}",
        # At the default reltol the register's flops drop bits and a frame never loads. Gear keeps
        # trapezoidal ringing off the logic nets and the supply current.
        ".option method=gear reltol=1e-4 gmin=1e-15",
        "",
        "* SUPPLY AND REFERENCE",
        "* the drivers and iref have supplies of their own, so i(vdd) is the channel's alone",
        f"vdd vdd 0 {_pwl(supply)}",
        f"vlogic logic 0 {_pwl(supply)}",
        f"vrefsupply refsupply 0 {_pwl(supply)}",
        f"iref refsupply iref {_pwl(reference)}",
        "rref refsupply iref 100meg",
        f"vhalf half 0 {_pwl(half)}",
        "",
        "* LOGIC PIN DRIVERS",
    ]
    for pin in LOGIC_PINS:
        lines += [
            f"v{pin}_source {pin}_source 0 {_pwl(logic[pin])}",
            f"x{pin}_first {pin}_source 0 0 logic logic {pin}_between sky130_fd_sc_hd__inv_1",
            f"x{pin}_second {pin}_between 0 0 logic logic {pin} sky130_fd_sc_hd__inv_1",
        ]
    lines += [
        "",
        "* TESTER ON ATB",
        ".model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15",
        "esense sense 0 atb 0 1",
        "strack sense held track 0 tester_switch",
        "chold held 0 1n",
        f"vtrack track 0 {_pwl(track)}",
        f"vselect select 0 {_pwl(select)}",
        f"vlevel level 0 {_pwl(level)}",
        "bdrive drive 0 v = v(select) * v(held) + v(level)",
        "sconnect drive forced connect 0 tester_switch",
        f"vconnect connect 0 {_pwl(connect)}",
        "rforce forced atb 1k",
        "",
        "* ELECTRODES",
        "rep half inp 10k",
        "cep half inp 47n",
        "ren half inn 10k",
        "cen half inn 47n",
        "",
        "* DEVICE UNDER TEST AND LOAD",
        "xdut inp inn out atb iref mode test_clk test_data rst_n vdd 0 biopreamp",
        "rl out half 22k",
        "cl out half 13.5p",
        "",
        ".save v(out) v(atb) i(vdd)",
        ".control",
        "set wr_singlescale",
        "set numdgt=15",
        f"tran 10u {stop:.9g} 0 20u",
        "let supply_current = -i(vdd)",
        f"wrdata {data_name} v(out) supply_current v(atb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SIMULATION

LOG_ERRORS = re.compile(r"^\s*((Error|Fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Unable to open input file|^Undefined parameter|"
                        r"^Too (few|many) parameters for subcircuit|can't find model", re.I)

START_FILE = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def library_sections(pdk_root):
    lib = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise RunError(f"no SKY130 library at {lib}; set PDK_ROOT")
    return re.findall(r"(?m)^\.lib\s+(\S+)", lib.read_text())


def simulate(deck, folder, ngspice, data_name, stop):
    executable = shutil.which(ngspice)
    if executable is None:
        raise RunError(f"{ngspice}: not found")
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / data_name
    data.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(START_FILE)
    (folder / "production.sp").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([executable, "-b", "production.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise RunError(f"ngspice failed ({detail}), see {folder / 'ngspice.log'}")

    try:
        table = read_table(data)
    except MeasureError as error:
        raise RunError(f"ngspice wrote no usable data: {error}") from None
    if table.shape[1] != 4:
        raise RunError(f"{data}: {table.shape[1]} columns, expected time, out, supply current and atb")
    if table[-1, 0] < stop * (1 - 1e-9):
        raise RunError(f"{data}: the transient stops at {table[-1, 0]:g} s of {stop:g} s")
    return table


# ANALYSIS

# output step over the atb step scaled to the electrodes
def injected_ratio(time, out, before, after, atb_step):
    if atb_step == 0:
        raise MeasureError("atb does not step")
    step = window_mean(time, out, *after) - window_mean(time, out, *before)
    return step / (atb_step / TEST_RATIO)


def ratio_db(ratio):
    if ratio == 0 or not math.isfinite(ratio):
        raise MeasureError(f"no gain in dB of {ratio:g}")
    return 20 * math.log10(abs(ratio))


def supply_current(time, current, window):
    return window_mean(time, current, *window)


# JUDGEMENT

@dataclass(frozen=True)
class Limit:
    row: str
    low: float | None
    high: float | None
    unit: str
    at: dict


@dataclass(frozen=True)
class Reading:
    row: str
    value: float  # in the row's unit
    where: str
    valid: bool = True
    note: str = ""


FIGURES = {
    "gain_wb": "Gain through the test injection, wide-band",
    "gain_lp": "Gain through the test injection, low-power",
    "idd_wb": "Supply current, wide-band",
    "idd_lp": "Supply current, low-power",
}
UNIT_SCALES = {"dB": 1.0, "uA": 1e6}


def read_limits(path, names):
    path = Path(path)
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise VectorError(f"{path}: {error}") from None
    limits = {}
    for name in names:
        rows = [row for row in specs if row.get("name") == name]
        if len(rows) != 1:
            raise VectorError(f"{path}: {len(rows)} rows named {name}, expected one")
        row = rows[0]
        if "min" not in row and "max" not in row:
            raise VectorError(f"{path}: row {name} has neither min nor max")
        unit = row.get("unit", "")
        if unit not in UNIT_SCALES:
            raise VectorError(f"{path}: row {name} is in {unit or 'no unit'}, which this script does not read")
        limits[name] = Limit(name, row.get("min"), row.get("max"), unit, row.get("at", {}))
    return limits


def margin(reading, limit):
    if not reading.valid:
        return -math.inf
    # a value at or below zero would meet a lone maximum only by its sign
    if limit.low is None and reading.value <= 0:
        return -math.inf
    bounds = []
    if limit.low is not None:
        bounds.append(reading.value - limit.low)
    if limit.high is not None:
        bounds.append(limit.high - reading.value)
    return min(bounds)


def worst(readings, limit):
    return min(readings, key=lambda reading: margin(reading, limit))


def passes(reading, limit):
    return margin(reading, limit) >= 0


def check_conditions(limit, vdd, temp, wide):
    for key, value in limit.at.items():
        actual = {"vdd": vdd, "temp": temp, "mode": int(wide)}.get(key)
        if actual is None or isinstance(value, list):
            raise VectorError(f"row {limit.row} holds at {key} = {value}, which this script does not set")
        if abs(actual - value) > 1e-9:
            raise VectorError(f"row {limit.row} holds at {key} = {value:g}, and the run is at {actual:g}")


def limit_text(limit):
    if limit.low is not None and limit.high is not None:
        return f"{limit.low:g} to {limit.high:g} {limit.unit}"
    if limit.low is not None:
        return f"at least {limit.low:g} {limit.unit}"
    return f"at most {limit.high:g} {limit.unit}"


def take_readings(vectors, table, supply, steps, limits, temp):
    time, out, current = table[:, 0], table[:, 1], table[:, 2]
    found = []
    for measure in supply:
        wide = wide_band(vectors, measure.time)
        limit = limits["idd_wb" if wide else "idd_lp"]
        check_conditions(limit, vectors.level("vdd", measure.time), temp, wide)
        value = supply_current(time, current, (measure.time, measure.stop)) * UNIT_SCALES[limit.unit]
        found.append(Reading(limit.row, value, f"{measure.time * 1e3:.2f} ms"))
    for step in steps:
        wide = wide_band(vectors, step.drive.time)
        limit = limits["gain_wb" if wide else "gain_lp"]
        check_conditions(limit, vectors.level("vdd", step.drive.time), temp, wide)
        ratio = injected_ratio(time, out, (step.before.time, step.before.stop),
                               (step.after.time, step.after.stop), step.size)
        inverting = ratio < 0
        found.append(Reading(limit.row, ratio_db(ratio),
                             f"{step.drive.time * 1e3:.2f} ms, atb {step.size * 1e3:+.1f} mV",
                             inverting, "" if inverting else "out moved with atb"))
    return found


def check_coverage(vectors, steps, supply):
    rows = {("idd_wb" if wide_band(vectors, measure.time) else "idd_lp") for measure in supply}
    rows |= {("gain_wb" if wide_band(vectors, step.drive.time) else "gain_lp") for step in steps}
    missing = [row for row in FIGURES if row not in rows]
    if missing:
        raise VectorError(f"{vectors.path}: nothing measures {', '.join(missing)}")


# REPORT

def report(vectors, found, limits, corner, temp, elapsed):
    print(f"Production test {vectors.path} at {corner} and {temp:g} C, on the transistor schematic")
    print()
    print(f"{'Row':<8} {'Measured at':<26} {'Value':>11}  Note")
    for reading in found:
        unit = limits[reading.row].unit
        print(f"{reading.row:<8} {reading.where:<26} {reading.value:>8.3f} {unit:<2}  {reading.note}".rstrip())
    print()

    failed = 0
    print(f"{'Row':<8} {'Figure':<44} {'Worst':>11}  {'Limit':<18} Result")
    for row, figure in FIGURES.items():
        limit = limits[row]
        reading = worst([each for each in found if each.row == row], limit)
        verdict = "PASS" if passes(reading, limit) else "FAIL"
        failed += verdict == "FAIL"
        print(f"{row:<8} {figure:<44} {reading.value:>8.3f} {limit.unit:<2}  {limit_text(limit):<18} {verdict}")
    print()
    print(f"PRODUCTION TEST {'FAIL' if failed else 'PASS'} in {elapsed:.0f} s")
    return 1 if failed else 0


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a tester vector file on the transistor channel "
                                                 "and judge its injected gain and supply current.")
    parser.add_argument("vectors", help="lines of TIME PIN LEVEL or TIME measure QUANTITY DURATION")
    parser.add_argument("--corner", default="tt", help="section of the kit's sky130.lib.spice")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--limits", default=str(ROOT / "signoff/biopreamp.limits.toml"))
    parser.add_argument("--register", default=str(ROOT / "build/spice/mode_reg.spice"),
                        help="mode register netlist that make spice writes")
    parser.add_argument("--out", default=str(ROOT / "build/production"), help="run folder")
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(argv)

    started = clock.monotonic()
    try:
        vectors = read_vectors(options.vectors)
        supply, steps = plan(vectors)
        check_coverage(vectors, steps, supply)
        limits = read_limits(options.limits, FIGURES)

        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        sections = library_sections(pdk_root)
        if options.corner not in sections:
            raise RunError(f"corner {options.corner} is not a section of the kit's library "
                           f"({', '.join(sections)})")
        register = Path(options.register).resolve()
        if not register.is_file():
            raise RunError(f"{register}: no mode register netlist; run make spice")

        stop = vectors.stop + 10e-6
        data_name = "production.txt"
        deck = write_deck(vectors, options.corner, options.temp, register, pdk_root, stop, data_name)
        table = simulate(deck, Path(options.out).resolve(), options.ngspice, data_name, stop)
        found = take_readings(vectors, table, supply, steps, limits, options.temp)
        return report(vectors, found, limits, options.corner, options.temp, clock.monotonic() - started)
    except (VectorError, RunError, MeasureError) as error:
        print(f"production_test.py: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
