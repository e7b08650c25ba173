#!/usr/bin/env python3
# ===========================================================================
# crossings.py    benches at the supply and temperature crossings
# ===========================================================================
"""Run benches at the corners that a sweep configuration adds to the sign-off
one, one `signoff sim` a bench and corner, and write the rows and figures of
every run into one reStructuredText table. A run that fails stays in the
table with its reason."""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from printed import VIEWS, parse, rst_table, simulate, verdict


def own_corners(config):
    """The corners that the configuration itself adds, in its order."""
    corners = [entry["name"] for entry in tomllib.loads(config.read_text()).get("corner", [])]
    if not corners:
        raise SystemExit(f"{config} adds no corner")
    return corners


def log_of(out, bench, corner):
    return out / f"{bench}.{corner}.log"


def run(config, out, bench, corner, signoff):
    command = [signoff, "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out / f"{bench}.{corner}")]
    code = simulate(command, log_of(out, bench, corner))
    print(f"{bench} at {corner}: exit {code}", flush=True)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def spec_rows(config):
    """Every spec row of the configuration and the files it includes, as (name, figure, limit, unit)."""
    found, seen = [], set()

    def visit(path):
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        for other in [includes] if isinstance(includes, str) else includes:
            visit(Path(other))
        for row in data.get("spec", []):
            if row["name"] not in seen:
                seen.add(row["name"])
                bounds = []
                if "min" in row:
                    bounds.append(f">= {row['min']:g}")
                if "max" in row:
                    bounds.append(f"<= {row['max']:g}")
                limit = " and ".join(bounds) + " (stretch)" * bool(row.get("stretch"))
                found.append((row["name"], row["figure"], limit, row.get("unit", "")))

    visit(config)
    return found


def failure(result):
    """Why a run has no figures, or nothing."""
    if result["fault"] == "not run":
        return "not run"
    return f"run failed: {result['fault']}" if result["fault"] else ""


def table(config, out, benches, corners):
    results = {(bench, corner): parse(log_of(out, bench, corner), bench) for bench in benches for corner in corners}
    rows = [row for row in spec_rows(config) if row[1].split(".")[0] in benches]
    lines = []
    for name, figure, limit, unit in rows:
        bench = figure.split(".")[0]
        cells = []
        for corner in corners:
            result = results[bench, corner]
            if name in result["rows"]:
                cells.append(verdict(*result["rows"][name]))
            else:
                cells.append(failure(result) or "no verdict")
        lines.append([name, limit, unit, *cells])
    figures = []
    for bench in benches:
        names = list(dict.fromkeys(name for corner in corners for name in results[bench, corner]["figures"]))
        for name in names:
            figures.append([f"{bench}.{name}", *(results[bench, corner]["figures"].get(name, "") for corner in corners)])
        faults = [corner for corner in corners if results[bench, corner]["fault"]]
        if faults or not names:
            figures.append([bench, *(failure(results[bench, corner]) for corner in corners)])
        if any(results[bench, corner]["more"] for corner in corners):
            figures.append([f"{bench}, not shown", *(results[bench, corner]["more"] + " more, in its run.log" * bool(results[bench, corner]["more"])
                                                     for corner in corners)])
    corner_text = ", ".join(corners)
    return "\n\n".join([
        "Crossings\n=========",
        f"Benches run with `signoff sim {config} BENCH --corner NAME --samples 0` at {corner_text}, "
        f"{VIEWS}. Each cell holds the worst figure of the row and its verdict at that corner. "
        f"The logs of every run are in {out}.",
        "Rows\n----",
        "Each row of the benches that were run is judged at each crossing as follows.",
        rst_table(["Row", "Limit", "Unit", *corners], lines),
        "Figures\n-------",
        "The figures that each bench printed at each crossing are listed below.",
        rst_table(["Figure", *corners], figures),
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", type=Path, default=Path("sweeps/crossings.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/sweeps/crossings"))
    parser.add_argument("--table", type=Path, default=Path("build/sweeps/crossings.rst"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the logs that are there")
    args = parser.parse_args()
    if args.jobs < 1:
        sys.exit("--jobs must be 1 or more")
    corners = own_corners(args.config)
    args.out.mkdir(parents=True, exist_ok=True)
    if not args.table_only:
        with ThreadPoolExecutor(args.jobs) as pool:
            for done in [pool.submit(run, args.config, args.out, bench, corner, args.signoff)
                         for bench in args.benches for corner in corners]:
                done.result()
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(table(args.config, args.out, args.benches, corners))
    print(f"table in {args.table}")


if __name__ == "__main__":
    main()
