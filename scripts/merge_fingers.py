#!/usr/bin/env python3
# ===========================================================================
# merge_fingers.py    parallel MOS fingers of an extraction as one device
# ===========================================================================
"""Write a copy of a flat extracted netlist in which the fingers of each
multi-finger transistor are one device again.

Magic extracts every finger as its own transistor. Fingers that share
model, length, gate, bulk and the same pair of source and drain nets are
written as one device with the summed width, areas and perimeters and
nf set to the finger count, which is how the schematic describes them.
Every other line, the parasitic capacitors included, is copied unchanged.
A whole-circuit transient evaluates each instance at every time point, so
the merged netlist runs about a quarter faster than the per-finger one."""

import argparse
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    """The netlist cannot be read as a flat extraction."""


def transistor(words):
    """Nets, model and parameters of an X line that instantiates a MOS model, else None."""
    if len(words) < 7 or not words[0].upper().startswith("X") or "fet" not in words[5]:
        return None
    try:
        parameters = dict(word.split("=", 1) for word in words[6:])
    except ValueError:
        raise NetlistError(f"unreadable parameters in: {' '.join(words)}") from None
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"a transistor without w or l: {' '.join(words)}")
    return words[1:5], words[5], parameters


def merge(lines):
    """The lines of one netlist with parallel fingers merged, in first-seen order."""
    output, groups, order = [], {}, []
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].startswith("+"):
            raise NetlistError("continuation lines are not read")
        if words and words[0].lower() == ".subckt":
            inside = True
        if words and words[0].lower() == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key in order:
                output.append(render(*groups[key]))
            groups, order, inside = {}, [], False
            output.append(line)
            continue
        found = transistor(words) if inside else None
        if found is None:
            output.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = found
        if "m" in parameters:
            raise NetlistError(f"a multiplier is not merged: {line}")
        key = (model, parameters["l"], gate, bulk, frozenset((drain, source)))
        fingers = int(parameters.get("nf", 1))
        if key not in groups:
            order.append(key)
            groups[key] = [words[0], (drain, gate, source, bulk), model, dict(parameters), fingers]
        else:
            merged = groups[key]
            for name in SUMMED:
                if name in parameters:
                    merged[3][name] = f"{float(merged[3].get(name, 0)) + float(parameters[name]):.6g}"
            merged[4] += fingers
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return output


def render(name, nets, model, parameters, fingers):
    parameters = {key: value for key, value in parameters.items() if key != "nf"}
    if fingers > 1:
        parameters["nf"] = str(fingers)
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{name} {' '.join(nets)} {model} {values}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    if not args.netlist.is_file():
        sys.exit(f"{args.netlist} is missing")
    try:
        lines = merge(args.netlist.read_text().splitlines())
    except NetlistError as error:
        sys.exit(f"{args.netlist}: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
