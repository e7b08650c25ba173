#!/usr/bin/env python3
# ===========================================================================
# run_times.py    CPU time of each whole-circuit run of a sign-off run
# ===========================================================================
"""Print, for every run folder of the whole-circuit benches, the analysis
time that ngspice reports (rusage all) and the seconds of it for each
simulated microsecond."""

import argparse
import re
import sys
from pathlib import Path

# bench, its deck, and the log of the whole-circuit run in each run folder
BENCHES = (
    ("step",       "benches/step.sp",       "run.log"),
    ("distortion", "benches/distortion.sp", "run.log"),
    ("function",   "benches/function.sp",   "run.log"),
    ("wakeup",     "benches/wakeup.sp",     "run.log"),
    ("integrator", "benches/integrator.sp", "run.log"),
    ("model",      "model/step.sp",         "step.log"),
)


def stop_us(deck):
    match = re.search(r"(?m)^\.param .*\bstop=([\d.]+)u\b", deck.read_text())
    if not match:
        sys.exit(f"{deck} names no stop time")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="build/signoff/NAME/spec")
    args = parser.parse_args()
    print("| Bench | Run | Simulated (us) | Analysis CPU (s) | s per us |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench, deck, name in BENCHES:
        simulated = stop_us(Path(deck))
        logs = sorted((args.spec / bench).glob(f"*/{name}"))
        if not logs:
            sys.exit(f"{args.spec / bench} holds no {name}")
        for log in logs:
            found = re.search(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log.read_text(errors="replace"))
            if not found:
                sys.exit(f"{log} holds no analysis time")
            seconds = float(found.group(1))
            total += seconds
            print(f"| {bench} | {log.parent.name} | {simulated:g} | {seconds:.0f} | {seconds / simulated:.0f} |")
    print(f"\nWhole-circuit analysis time in all: {total / 60:.0f} CPU minutes")


if __name__ == "__main__":
    main()
