#!/usr/bin/env python3
# ===========================================================================
# powerdown.py    deck of the power-down current by block
# ===========================================================================
"""Write a copy of the macro's top levels in which every block takes vdd and
vss on nets of its own, and a deck that holds that copy in power-down with
the bench clock running and prints the current of each of those nets. With
--table, write the currents that a run of that deck printed as a table."""

import argparse
import os
import re
import sys
from pathlib import Path

from printed import VIEWS, rst_table

# top levels copied with split supplies, each after the ones that it instantiates
SPLIT = ("integrator", "biquad", "dalquad")
SUPPLIES = ("vdd", "vss")


def logical_lines(text):
    """Lines with their continuations joined, comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance_parts(line):
    """Name, nodes, cell and parameters of an instance line."""
    words = line.split()
    parameters = [word for word in words if "=" in word]
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1], parameters


def group_of(parent, name, cell):
    """The supply group of an instance: switches and capacitors pooled, every other block its own."""
    if cell == "tgate":
        return "switches"
    if cell.startswith("cap_"):
        return "decoupling" if parent == "dalquad" else "capacitors"
    return name[1:].lower()


def split(text, cell_name, extras, circuits, out):
    """The file's text with cell_name's instances on supplies of their own, and the nets it adds as ports."""
    lines, added, inside = [], [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            name = words[1].strip("'\"")
            target = Path(name).stem in SPLIT and name or os.path.relpath(circuits / name, out)
            lines.append(f".include {target}")
            continue
        if keyword == ".subckt":
            inside = words[1].lower() == cell_name
            header = len(lines)
        elif keyword.startswith(".ends"):
            if inside:
                lines[header] += " " + " ".join(added)
            inside = False
        elif inside and keyword.startswith("x"):
            name, nodes, cell, parameters = instance_parts(line)
            group = group_of(cell_name, name, cell.lower())
            nodes = [f"{node}_{group}" if node in SUPPLIES else node for node in nodes]
            nodes += [f"{net.split('_', 1)[0]}_{group}_{net.split('_', 1)[1]}" for net in extras.get(cell.lower(), [])]
            for node in nodes:
                if node.split("_", 1)[0] in SUPPLIES and "_" in node and node not in added:
                    added.append(node)
            line = " ".join([name, *nodes, cell, *parameters])
        lines.append(line)
    return "\n".join(lines) + "\n", added


def deck(drive, extras, out):
    """The power-down deck, from the macro drive with the split macro and a sense source on every supply net."""
    lines = ["* powerdown.sp  supply current of each block in power-down, clock running", "",
             ".param vcm=0.9 vin_cm=0.8", "* pd is released after the run ends", ".param wake=10u stop=1.5u"]
    nets = []
    for line in logical_lines(drive.read_text()):
        words = line.split()
        if words[0].lower() == ".include":
            name = words[1]
            line = ".include dalquad.sp" if Path(name).stem == "dalquad" else f".include {os.path.relpath(drive.parent / name, out)}"
        elif words[0].lower().startswith("x"):
            name, nodes, cell, parameters = instance_parts(line)
            if cell.lower() == "dalquad":
                nodes += extras["dalquad"]
                nets += extras["dalquad"]
            elif "vdd" in nodes:
                nodes = [f"vdd_{name[1:].lower()}" if node == "vdd" else node for node in nodes]
                nets.append(f"vdd_{name[1:].lower()}")
            line = " ".join([name, *nodes, cell, *parameters])
        lines.append(line)
    lines += ["", "vplus    inps  0     {vin_cm+0.05}", "vminus   inns  0     {vin_cm-0.05}", "", "* supply senses"]
    for net in nets:
        lines.append(f"vs_{net} vdd {net} 0" if net.startswith("vdd") else f"vs_{net} {net} 0 0")
    lines += ["", ".tran 0.5n {stop}", "", "* averages over the last microsecond, in uA"]
    for net in nets:
        lines.append(f".meas tran {net}_ua avg par('i(vs_{net})*1e6') from=0.5u to={{stop}}")
    lines.append(".meas tran ipd_ua avg par('-i(vsupply)*1e6') from=0.5u to={stop}")
    lines.append(".meas tran vcm_source_ua avg par('-i(vcommon)*1e6') from=0.5u to={stop}")
    total = " + ".join(f"i(vs_{net})" for net in nets if net.startswith("vdd"))
    lines.append(f".meas tran unassigned_ua avg par('(-i(vsupply) - ({total}))*1e6') from=0.5u to={{stop}}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def table(log, corner):
    """Block, vdd and vss current in uA, from the run log of the deck."""
    values = dict(re.findall(r"(?m)^(\w+_ua)\s*=\s*(\S+)", log.read_text(errors="replace")))
    if "ipd_ua" not in values:
        sys.exit(f"{log} holds no ipd_ua: the run failed")
    blocks = list(dict.fromkeys(name.split("_", 1)[1][:-3] for name in values if name[:4] in ("vdd_", "vss_")))
    lines = [[block, *(f"{float(values[f'{supply}_{block}_ua']):.4g}" if f"{supply}_{block}_ua" in values else ""
                       for supply in SUPPLIES)] for block in blocks]
    lines.append(["whole macro and ADC switches (vsupply)", f"{float(values['ipd_ua']):.4g}", ""])
    lines.append(["vdd not assigned to a block", f"{float(values['unassigned_ua']):.4g}", ""])
    lines.append(["vcm source", f"{float(values['vcm_source_ua']):.4g}", ""])
    return "\n\n".join([
        "Power-down current\n==================",
        f"The macro is held in power-down with the bench clock running, at {corner}, {VIEWS}. Each block "
        "takes vdd and vss through a sense source of its own, and each current is its average from 0.5 to 1.5 us, "
        "in uA, positive into the block from vdd and out of it into vss.",
        rst_table(["Block", "vdd (uA)", "vss (uA)"], lines),
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuits", type=Path, default=Path("circuits"))
    parser.add_argument("--drive", type=Path, default=Path("benches/macro_drive.sp"))
    parser.add_argument("--out", type=Path, default=Path("build/sweeps/powerdown"))
    parser.add_argument("--table", type=Path, help="run.log of the deck: write its table and nothing else")
    parser.add_argument("--corner", default="ff_hot")
    args = parser.parse_args()
    if args.table:
        if not args.table.is_file():
            sys.exit(f"{args.table} is missing")
        (args.out.parent / "powerdown.rst").write_text(table(args.table, args.corner))
        print(f"table in {args.out.parent / 'powerdown.rst'}")
        return
    args.out.mkdir(parents=True, exist_ok=True)
    extras = {}
    for name in SPLIT:
        text, extras[name] = split((args.circuits / f"{name}.sp").read_text(), name, extras, args.circuits, args.out)
        if not extras[name]:
            raise SystemExit(f"{name} has no instance on vdd or vss")
        (args.out / f"{name}.sp").write_text(f"* {name}.sp with a supply net for each block, written by sweeps/powerdown.py\n" + text)
    (args.out / "powerdown.sp").write_text(deck(args.drive, extras, args.out))
    print(f"{len(extras['dalquad'])} supply nets, deck in {args.out / 'powerdown.sp'}")


if __name__ == "__main__":
    main()
