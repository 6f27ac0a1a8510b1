#!/usr/bin/env python3
"""Judges one `signoff sim` group of `make typical` as `signoff run` judges rows.

signoff sim exits 1 when a run fails and also when a row misses. make typical passes when every
run gave its figures and every missed row stands in signoff/pending, as `signoff run` then ends
SIGNOFF OPEN; a run that failed, a row not measured, or a missed row that is not pending fails it.
"""
import argparse
import fnmatch
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), (missed|not measured)\b")


def pending_keys(path):
    keys = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            keys.append(fields[0])
    return keys


def is_pending(config, row, keys):
    return any(fnmatch.fnmatchcase(f"{config}:spec:{row}", key) for key in keys)


def verdict(output, status, config, keys):
    """The problems that fail make typical; none when signoff sim passed."""
    if status == 0:
        return []
    if status != 1:
        return [f"signoff sim exited with {status}"]
    problems = []
    rows = 0
    for line in output.splitlines():
        match = ROW.match(line)
        if not match:
            continue
        rows += 1
        name, state = match.groups()
        if state == "not measured":
            problems.append(f"row {name} was not measured")
        elif not is_pending(config, name, keys):
            problems.append(f"row {name} missed and is not in signoff/pending")
    if rows == 0:
        problems.append("signoff sim failed and printed no missed row")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="the configuration's name, as in signoff/pending")
    parser.add_argument("log", help="what signoff sim printed")
    parser.add_argument("status", type=int, help="signoff sim's exit status")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    problems = verdict(Path(args.log).read_text(errors="replace"), args.status, args.config,
                       pending_keys(args.pending))
    for problem in problems:
        print(f"make typical: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
