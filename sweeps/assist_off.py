#!/usr/bin/env python3
# ===========================================================================
# assist_off.py    assisted filter against a copy without the assist
# ===========================================================================
"""Run the same benches at one corner on the project and on a patched copy
of it, and write their figures and row verdicts side by side."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from printed import VIEWS, parse, rst_table, simulate, verdict

CONFIG = "signoff/dalquad.toml"


def run(root, out, benches, corner, jobs, signoff):
    """One signoff sim of every bench, from the given project root, logged in out."""
    command = [signoff, "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "-j", str(jobs),
               "--out", str(out.resolve())]
    code = simulate(command, out.with_suffix(".log").resolve(), cwd=root)
    print(f"{root}: exit {code}", flush=True)


def table(benches, corner, logs):
    labels = list(logs)
    results = {label: {bench: parse(log, bench) for bench in benches} for label, log in logs.items()}
    lines = []
    for bench in benches:
        for label in labels:
            if fault := results[label][bench]["fault"]:
                lines.append([f"{bench} ({label})", *(f"run failed: {fault}" if other == label else "" for other in labels)])
        names = dict.fromkeys(name for label in labels for name in results[label][bench]["figures"])
        lines += [[f"{bench}.{name}", *(results[label][bench]["figures"].get(name, "") for label in labels)] for name in names]
    # every bench of a side shares one log, so each holds all of that side's rows
    verdicts = {label: results[label][benches[0]]["rows"] for label in labels}
    names = dict.fromkeys(name for label in labels for name in verdicts[label])
    rows = [[name, *(verdict(*verdicts[label][name]) if name in verdicts[label] else "" for label in labels)] for name in names]
    return "\n\n".join([
        "Assist disconnected\n===================",
        f"The benches {', '.join(benches)} were run with `signoff sim {CONFIG} --corner {corner} --samples 0` on the "
        "project and on a copy patched by sweeps/assist_off.patch, whose assisting capacitors are never connected "
        f"to the integrator outputs. Both run {VIEWS}.",
        "Figures\n-------",
        "The figures that each bench printed are listed below.",
        rst_table(["Figure", *labels], lines),
        "Rows\n----",
        "The rows of these benches were judged as follows.",
        rst_table(["Row", *labels], rows),
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--copy", type=Path, required=True, help="root of the patched copy")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", type=Path, default=Path("build/sweeps/assist_off"))
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once, shared by the two sides")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the logs that are there")
    args = parser.parse_args()
    if not (args.copy / CONFIG).is_file():
        sys.exit(f"{args.copy} holds no {CONFIG}")
    args.out.mkdir(parents=True, exist_ok=True)
    sides = {"assisted": (Path("."), args.out / "assisted"), "assist off": (args.copy, args.out / "assist_off")}
    if not args.table_only:
        each = max(1, args.jobs // 2)
        with ThreadPoolExecutor(2) as pool:
            for done in [pool.submit(run, root, out, args.benches, args.corner, each, args.signoff)
                         for root, out in sides.values()]:
                done.result()
    text = table(args.benches, args.corner, {label: out.with_suffix(".log") for label, (_, out) in sides.items()})
    (args.out.parent / "assist_off.rst").write_text(text)
    print(f"table in {args.out.parent / 'assist_off.rst'}")


if __name__ == "__main__":
    main()
