#!/usr/bin/env python3
# ===========================================================================
# sequencer_bench.py    sequencer testbench and reset test in Icarus
# ===========================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "sequencer.sv"]
DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]

# testbench top, figure that it prints, figure for signoff
BENCHES = [
    ("sequencer_tb",    "sequencer.failures",        "failures"),
    ("sequencer_reset", "sequencer.unknown_outputs", "unknown_outputs"),
]


# lines that vvp prints for $error, $fatal and its own faults
SIMULATOR_ERROR = re.compile(r"(?m)^(ERROR|FATAL|Error|VVP error)\b.*$")


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed as 'name = N', which must appear exactly once."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(.*?)\s*$", text)
    if not found:
        raise BenchError(f"no line '{name} = N' was printed")
    if len(found) > 1:
        raise BenchError(f"{name} was printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} reads '{found[0]}', not a count")
    return int(found[0])


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return files


def run(command, log):
    done = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} failed ({done.returncode}), see {log}:\n"
                         + (done.stdout + done.stderr)[-2000:])
    return done.stdout


def simulate(top, sources, defines, folder):
    """Compiles and runs one testbench top; returns what it printed."""
    for path in sources:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    image = folder / f"{top}.vvp"
    compile_line = ["iverilog", "-g2012", "-s", top, "-o", image]
    compile_line += [f"-D{define}" for define in defines] + list(sources)
    run(compile_line, folder / f"{top}.compile.log")
    text = run(["vvp", "-n", image], folder / f"{top}.log")
    if error := SIMULATOR_ERROR.search(text):
        raise BenchError(f"{top} printed: {error[0]}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the sequencer's testbench and reset test in Icarus.")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--model", type=Path, help="real-number model of the macro, compiled into the testbench")
    options = parser.parse_args(argv)
    if options.out is None:
        parser.error("no run folder: give --out or set SIGNOFF_DIR")
    options.out.mkdir(parents=True, exist_ok=True)

    try:
        kit = kit_models()
        for top, printed, name in BENCHES:
            sources, defines = kit + RTL, list(DEFINES)
            if options.model and top == "sequencer_tb":
                sources.append(options.model)
                defines.append("DALQUAD_MODEL")
            sources.append(ROOT / "tb" / f"{top}.sv")

            text = simulate(top, sources, defines, options.out)
            for line in text.splitlines():
                if line and not line.startswith(printed) and "$finish" not in line:
                    print(f"{top}: {line}")
            print(f"{name} = {figure(text, printed)}")
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
