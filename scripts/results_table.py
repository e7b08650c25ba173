#!/usr/bin/env python3
# ===========================================================================
# results_table.py    corner table of a sign-off run's values
# ===========================================================================
"""Print a table of the worst value of each row at each corner, from the
values.csv that `signoff run` leaves in build/signoff/NAME/spec/."""

import argparse
import csv
import sys
from pathlib import Path

import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")

# what each bench simulates
EXTRACTED = "transistors, OTA core extracted"
SCHEMATIC = "transistors, schematic"
SOURCES = {
    "step":           EXTRACTED,
    "distortion":     EXTRACTED,
    "function":       EXTRACTED,
    "wakeup":         EXTRACTED,
    "integrator":     EXTRACTED,
    "stability":      EXTRACTED,
    "noise":          EXTRACTED,
    "startup":        EXTRACTED,
    "main_ota":       EXTRACTED,
    "main_ota_cmfb":  EXTRACTED,
    "aux_ota":        SCHEMATIC,
    "aux_ota_step":   SCHEMATIC,
    "tgate":          SCHEMATIC,
    "clock_gen":      SCHEMATIC,
    "sequencer_ramp": "transistors, kit cells",
    "model":          "model against transistors",
    "sequencer":      "logic simulation",
    "flow":           "routed sequencer",
}


def source(row):
    bench = row["figure"].split(".")[0]
    if bench == "model" and row["figure"] != "model.cutoff_error_pct":
        return "model"
    if bench not in SOURCES:
        sys.exit(f"row {row['name']}: no source known for bench {bench}")
    return SOURCES[bench]


def rows_of(config):
    rows, seen = [], set()
    for path in (Path(tomllib.loads(config.read_text()).get("include", "")), config):
        if path.is_file():
            for row in tomllib.loads(path.read_text()).get("spec", []):
                if row["name"] not in seen:
                    seen.add(row["name"])
                    rows.append(row)
    return rows


def limit_text(row):
    parts = ([f">= {row['min']:g}"] if "min" in row else []) + ([f"<= {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + " (stretch)" * bool(row.get("stretch"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path)
    parser.add_argument("--config", type=Path, default=Path("signoff/dalquad.toml"))
    parser.add_argument("--format", choices=("markdown", "rst"), default="markdown")
    args = parser.parse_args()
    if not args.values.is_file():
        sys.exit(f"{args.values} is missing")
    found = {}
    with open(args.values, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            key = (record["row"], "mismatch" if "sample" in record["where"] else corner)
            found.setdefault(key, []).append(float(record["value"]))
    rows = rows_of(args.config)
    columns = ["Row", "Limit", "Unit", *CORNERS, "mismatch", "Source"]
    table = []
    for row in rows:
        name = row["name"]
        cells = []
        for corner in (*CORNERS, "mismatch"):
            values = found.get((name, corner))
            if not values:
                cells.append("")
                continue
            worst = max(values) if "max" in row and "min" not in row else min(values) if "min" in row and "max" not in row else values[0]
            if len(values) > 1 and "min" in row and "max" in row:
                cells.append(f"{min(values):.4g} to {max(values):.4g}")
            else:
                cells.append(f"{worst:.4g}")
        table.append([row.get("about", name), limit_text(row), row.get("unit", ""), *cells, source(row)])
    if args.format == "markdown":
        print("| " + " | ".join(columns) + " |")
        print("|" + "---|" * len(columns))
        for line in table:
            print("| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |")
    else:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [columns, *table]:
            print("   * - " + "\n     - ".join(cell or " " for cell in line))


if __name__ == "__main__":
    main()
