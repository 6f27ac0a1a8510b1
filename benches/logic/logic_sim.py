#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "mode_reg.sv"
SYNTH_SCRIPT = ROOT / "rtl" / "synth.tcl"
TESTBENCH = ROOT / "benches" / "logic" / "mode_reg_tb.sv"

TOOLS = ("yosys", "iverilog", "vvp")
FIGURES = ("checks", "failures", "unknown_outputs")
PRINTED = ("failures", "unknown_outputs")
TIMEOUT_SECONDS = 600

# Icarus ignores the timing checks of the kit's timing views, so the
# functional views are used. UNIT_DELAY gives each flop a 1 ns clock-to-Q
# delay, without which the shift chain can race.
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


class BenchError(Exception):
    pass


# PARSING

def parse_figures(text):
    figure_line = re.compile(r"(%s)\b" % "|".join(FIGURES))
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not figure_line.match(line):
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if not match or match.group(1) not in FIGURES:
            raise BenchError(f"garbled figure line {line!r}")
        name = match.group(1)
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = int(match.group(2))

    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    if values["checks"] == 0:
        raise BenchError("the testbench made no checks")
    return values


def read_simulation(label, returncode, output):
    if returncode != 0:
        raise BenchError(f"{label} simulation exited with status {returncode}")
    try:
        return parse_figures(output)
    except BenchError as error:
        raise BenchError(f"{label} simulation: {error}") from None


# TOOL RUNS

def run(command, log, env=None):
    try:
        result = subprocess.run(
            [str(part) for part in command],
            cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, timeout=TIMEOUT_SECONDS,
        )
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {TIMEOUT_SECONDS} s, log in {log}") from None
    log.write_text(result.stdout)
    return result


def compile_and_simulate(label, sources, work, defines=()):
    image = work / f"{label}.vvp"
    image.unlink(missing_ok=True)
    compiled = run(["iverilog", "-g2012", "-s", "mode_reg_tb", *defines, "-o", image, *sources], work / f"{label}_compile.log")
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{label} compile failed, log in {work / f'{label}_compile.log'}")

    log = work / f"{label}_sim.log"
    simulated = run(["vvp", "-n", image], log)
    values = read_simulation(label, simulated.returncode, simulated.stdout)
    if values["failures"] or values["unknown_outputs"]:
        print(f"logic_sim: {label} run reports failures, log in {log}", file=sys.stderr)
    return values


def synthesise(work):
    synth_dir = work / "synth"
    netlist = synth_dir / "mode_reg.v"
    synth_dir.mkdir(exist_ok=True)
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, SYNTH_OUT=str(synth_dir), TMPDIR="/tmp", TERM="xterm")
    result = run(["yosys", "-q", "-c", SYNTH_SCRIPT], work / "synth.log", env=env)
    if result.returncode != 0 or not netlist.is_file():
        raise BenchError(f"synthesis failed, log in {work / 'synth.log'}")
    return netlist


# MAIN

def work_folder(argv):
    if len(argv) > 1:
        return Path(argv[1]).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    raise BenchError("give a working folder, or set SIGNOFF_DIR")


def bench(argv):
    work = work_folder(argv)
    work.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")

    cell_models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    gate_sources = [cell_models / "primitives.v", cell_models / "sky130_fd_sc_hd.v"]
    for path in [RTL, TESTBENCH, SYNTH_SCRIPT, *gate_sources]:
        if not path.is_file():
            raise BenchError(f"{path}: no such file")

    netlist = synthesise(work)
    runs = [
        compile_and_simulate("rtl", [RTL, TESTBENCH], work),
        compile_and_simulate("gate", [*gate_sources, netlist, TESTBENCH], work, GATE_DEFINES),
    ]
    return {name: sum(values[name] for values in runs) for name in PRINTED}


def main(argv):
    try:
        totals = bench(argv)
    except BenchError as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        return 1
    for name in PRINTED:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
