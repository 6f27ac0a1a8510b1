#!/usr/bin/env python3
import argparse
from pathlib import Path

SUPPLY = "1.8"
ATB_STEP = "0.05"
KEY = 0xA6
BIT_NS = 100

# phase times in ns from the start of each mode
RESET_RELEASE = 220_000
SUPPLY_WINDOW = 1_000_000
# Each release of rst_n starts the restore phase, whose fading element across Cf would take part
# of an atb step; 100 ms after the release its corner is below 0.01 Hz at tt, ss_cold and ff_hot.
RESTORE = 100_000_000
FIRST_FRAME = 2_000_000
SENSE = 2_100_000
INJECT_FRAME = 2_200_000
WINDOW = 1_000_000


def seconds(ns):
    if ns == 0:
        return "0"
    return f"{ns / 1e6:.5f}".rstrip("0").rstrip(".") + "e-3"


def line(ns, pin, level):
    return f"{seconds(ns):<14}{pin:<11}{level}"


def frame(start, code, settle=0):
    fields = (settle << 2) | code
    bits = [(KEY >> shift) & 1 for shift in range(7, -1, -1)]
    bits += [(fields >> shift) & 1 for shift in range(2, -1, -1)]
    bits += [1 - bit for bit in bits[8:11]]
    lines = []
    for index, bit in enumerate(bits):
        edge = start + index * BIT_NS
        if index:
            lines.append(line(edge, "test_clk", "0"))
        lines.append(line(edge, "test_data", SUPPLY if bit else "0"))
        lines.append(line(edge + BIT_NS // 2, "test_clk", SUPPLY))
    end = start + len(bits) * BIT_NS
    lines += [line(end, "test_clk", "0"), line(end, "test_data", "0")]
    return lines


def phase(start, mode_level, name):
    upper = name.upper()
    lines = []
    if start == 0:
        lines += [
            f"# POWER-UP, {upper}",
            line(0, "vdd", SUPPLY),
            line(0, "mode", mode_level),
            line(0, "rst_n", "0"),
            line(0, "test_clk", "0"),
            line(0, "test_data", "0"),
            line(0, "atb", "open"),
        ]
    else:
        lines += [
            f"# MODE CHANGE AND RESET, {upper}",
            "# atb stays on the reading, isolated by the reset",
            line(start, "mode", mode_level),
            line(start, "rst_n", "0"),
        ]
    lines += [line(start + RESET_RELEASE, "rst_n", SUPPLY), ""]

    lines += [f"# SUPPLY CURRENT, {upper}", line(start + SUPPLY_WINDOW, "measure", f"idd {seconds(WINDOW)}"), ""]

    frame_time = start + FIRST_FRAME
    if start == 0:
        lines += [f"# BIAS MONITOR, {upper}", "# key A6, settle 0, code 11, complements"]
        lines += frame(frame_time, 0b11)
        lines += ["# read vcm on atb and hold it there", line(start + SENSE, "atb", "sense"), ""]
        frame_time = start + INJECT_FRAME

    lines += [f"# INJECTION, {upper}", "# key A6, settle 0, code 01, complements"]
    lines += frame(frame_time, 0b01)
    window = max(frame_time + WINDOW, start + RESET_RELEASE + RESTORE)
    lines.append("# after the restore phase of the rst_n release")
    lines.append(line(window, "measure", f"out {seconds(WINDOW)}"))
    for level in (f"sense+{ATB_STEP}", "sense"):
        window += WINDOW
        lines.append(line(window, "atb", level))
        window += WINDOW
        lines.append(line(window, "measure", f"out {seconds(WINDOW)}"))
    return lines + [""], window + WINDOW


def vectors():
    wide, end = phase(0, SUPPLY, "wide-band")
    low, _ = phase(end, "0", "low-power")
    head = ["# Written by tools/production_vectors.py; edit that script, not this file.", ""]
    return "\n".join(head + wide + low).rstrip("\n") + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the nominal production-test vector file.")
    parser.add_argument("output", help="vector file to write")
    options = parser.parse_args()
    Path(options.output).write_text(vectors())


if __name__ == "__main__":
    main()
