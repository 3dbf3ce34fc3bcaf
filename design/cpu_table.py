#!/usr/bin/env python3
# CPU time of every bench run in a sign-off run folder

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNER_ORDER = ("tt", "slow", "fast")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


# Sum the analysis time that ngspice printed in one run's log
def run_seconds(log):
    text = log.read_text(errors="replace")
    times = [float(value) for value in ANALYSIS.findall(text)]
    return sum(times) if times else None


def collect(folder):
    table = defaultdict(dict)
    missing = []
    for log in sorted(folder.rglob("run.log")):
        parts = log.relative_to(folder).parts
        if len(parts) < 3:
            continue
        bench, point = parts[-3], parts[-2]
        prefix = "/".join(parts[:-3])
        seconds = run_seconds(log)
        if seconds is None:
            missing.append(str(log.relative_to(folder)))
            continue
        table[f"{prefix}/{bench}" if prefix not in ("", "spec") else bench][point] = seconds
    return table, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of ngspice CPU seconds per bench and point.")
    parser.add_argument("folder", type=Path, help="a signoff run folder, such as build/signoff/backscatter")
    args = parser.parse_args(argv)
    if not args.folder.is_dir():
        print(f"cpu_table: no folder {args.folder}", file=sys.stderr)
        return 2

    table, missing = collect(args.folder)
    if not table:
        print(f"cpu_table: no run.log with an analysis time under {args.folder}", file=sys.stderr)
        return 2

    corners = sorted({point.split("_")[0] for runs in table.values() for point in runs},
                     key=lambda name: (CORNER_ORDER.index(name) if name in CORNER_ORDER else 99, name))
    total = 0.0
    print("| Bench | Runs | " + " | ".join(f"{corner} (s)" for corner in corners) + " | Longest run (s) |")
    print("|---|---|" + "---|" * len(corners) + "---|")
    for bench in sorted(table):
        runs = table[bench]
        longest = max(runs, key=runs.get)
        total += sum(runs.values())
        per_corner = [sum(value for point, value in runs.items() if point.split("_")[0] == corner)
                      for corner in corners]
        cells = " | ".join(f"{value:.0f}" if value else "" for value in per_corner)
        print(f"| {bench} | {len(runs)} | {cells} | {runs[longest]:.0f} ({longest}) |")
    print(f"\nAll runs: {sum(len(runs) for runs in table.values())}, "
          f"{total:.0f} CPU seconds ({total / 60:.1f} CPU minutes) of ngspice analysis.")
    for log in missing:
        print(f"no analysis time in {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
