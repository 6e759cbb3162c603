#!/usr/bin/env python3
"""Sum ngspice's own CPU counts over a signoff run folder, one line per bench and corner.

Every deck prints 'Total analysis time (seconds) = X' (rusage). A bench folder holds one
deck log per corner (run.log), one per mismatch sample (CORNER_sample_N), or, for a command
bench, one log per deck it wrote.
"""

import argparse
import pathlib
import re
import sys
from collections import defaultdict

PATTERN = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def collect(spec):
    seconds = defaultdict(float)
    missing = []
    for folder in sorted(p for p in spec.glob("*/*") if p.is_dir()):
        bench = folder.parent.name
        corner = folder.name.split("_sample_")[0]
        logs = [p for p in folder.glob("*.log") if p.name != "command.log"]
        found = False
        for log in logs:
            for value in PATTERN.findall(log.read_text(errors="replace")):
                seconds[bench, corner] += float(value)
                found = True
        if not found:
            missing.append(str(folder))
    return seconds, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="a run's spec folder, e.g. build/signoff/naiadc/spec")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        print(f"{args.spec}: no such folder", file=sys.stderr)
        return 1
    seconds, missing = collect(args.spec)
    if not seconds:
        print(f"{args.spec}: no CPU count found", file=sys.stderr)
        return 1
    totals = defaultdict(float)
    print("| Bench | Corner | CPU, s |\n|---|---|---|")
    for (bench, corner), value in sorted(seconds.items()):
        print(f"| {bench} | {corner} | {value:.0f} |")
        totals[bench] += value
    print("\n| Bench | All corners, s |\n|---|---|")
    for bench, value in sorted(totals.items()):
        print(f"| {bench} | {value:.0f} |")
    print(f"\nTotal: {sum(totals.values()):.0f} s")
    for folder in missing:
        print(f"no CPU count in {folder}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
