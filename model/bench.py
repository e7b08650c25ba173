# ===========================================================================
# bench.py    model bench: block runs, transistor step, Icarus model
# ===========================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.filter import clock_period, release_time, sampled
from measure.waveform import MeasureError, read, report, run_folder

from .figures import (error_pct, gbw_hz, im3_dbc, ota_gain, phase_width, released_cutoff,
                      released_step, unit_capacitance)
from .netlist import capacitors, deck, lines, value

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
VERILOG = [HERE / "bench_tb.sv", HERE / "dalquad.sv", ROOT / "rtl" / "sequencer.sv"]

# Samples kept after release, the same for transistors and model. The power-down
# release and the run's end are read from the step deck, and the input from its record.
STEP_SAMPLES = 29

# Two tones of 51 and 53 cycles in 1024 samples (0.996 and 1.035 MHz at a 20 MHz
# clock), 200 mV each at the output, which makes 800 mVppd together
TONE_SAMPLES = 1024
TONE_CYCLES = (51, 53)
TONE_OUTPUT_V = 0.2
TONE_START_NS = 6000.0


class SimulationError(MeasureError):
    """A simulator failed or left no result."""


# ---------------------------------------------------------------------------
# Simulators
# ---------------------------------------------------------------------------

def spice(folder, name, body):
    """Write and run one ngspice deck in the run folder."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    (folder / f"{name}.sp").write_text(deck(body, header, netlist))
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {name}.sp ({errors[0] if errors else f'exit {result.returncode}'})")


def compile_model(folder):
    kit = Path(os.environ.get("PDK_ROOT", "")) / CELL_LIBRARY
    cells = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for path in VERILOG + cells:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "bench_tb",
               "-o", str(folder / "model.vvp")] + [str(path) for path in VERILOG + cells]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed: {result.stderr.strip()[:400]}")


def run_model(folder, name, settings):
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    plusargs = [f"+{key}={value:.12g}" for key, value in settings.items()] + [f"+record={record}"]
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["vvp", "-n", str(folder / "model.vvp")] + plusargs,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"vvp failed on {name} (exit {result.returncode})")
    return read(record, ["v(clk)", "v(outp)", "v(outn)", "v(ready)", "v(xdut.gclk)", "v(inp)", "v(inn)"])


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def step_timing(path):
    """Power-down release and end of the run in ns, from the step deck's .param line."""
    found = {}
    for line in lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".param":
            for word in words[1:]:
                name, _, text = word.partition("=")
                found[name.lower()] = text
    if "wake" not in found or "stop" not in found:
        raise MeasureError(f"{path} sets no wake or stop parameter")
    return value(found["wake"]) * 1e9, value(found["stop"]) * 1e9


def design_gain(units, frequency, clock):
    """|H| of the z-domain loop of the capacitor ratios."""
    z = np.exp(2j * np.pi * frequency / clock)
    k_in, k_1 = units["cin"] / units["cint"], units["c1"] / units["cint"]
    k_2, k_q = units["c2"] / units["cint"], units["cq"] / units["cint"]
    return abs(k_in * k_2 / ((z - 1) * (z - 1 + k_q) + k_1 * k_2))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def measure():
    folder = run_folder()
    (folder / ".spiceinit").write_text(SPICE_INIT)
    vdd, vcm, vin_cm = (float(os.environ.get(f"SIGNOFF_{name}", "nan")) for name in ("VDD", "VCM", "VIN_CM"))
    if not all(np.isfinite([vdd, vcm, vin_cm])):
        raise MeasureError("SIGNOFF_VDD, SIGNOFF_VCM or SIGNOFF_VIN_CM is not set")

    # main OTA and the unit capacitor
    spice(folder, "main_ota", HERE / "main_ota.sp")
    sweep = read(folder / "ota_dc.txt", ["vout", "vin"], scale="v-sweep")
    a0, cubic = ota_gain(sweep["vout"], sweep["vin"])
    response = read(folder / "ota_ac.txt", ["gain_db", "unit_f"], scale="frequency")
    gbw = gbw_hz(response["frequency"], response["gain_db"])
    unit = unit_capacitance(response["unit_f"])

    # transistor step, and the capacitors that it simulated
    spice(folder, "step", HERE / "step.sp")
    units = capacitors((folder / "step.sp").read_text())
    wave = read(folder / "step.txt", ["v(clk)", "v(outp)", "v(outn)", "v(ready)", "v(xdut.gclk)",
                                      "v(inp)", "v(inn)", "v(xdut.p1m)", "v(xdut.p2)"])
    output, stimulus, after, period = released_step(wave)
    transistor_gain, transistor_cutoff = released_cutoff(output, stimulus, after, period, STEP_SAMPLES)
    release = release_time(wave)
    p1m = phase_width(wave, "v(xdut.p1m)", release)
    p2 = phase_width(wave, "v(xdut.p2)", release)

    # Model on the same step. It takes no credit for the followers' precharge, so the
    # main OTA settles each load's whole step within p1m.
    compile_model(folder)
    settings = {
        "cin": units["cin"], "c1": units["c1"], "cint1": units["cint"], "c2": units["c2"],
        "cq": units["cq"], "cint2": units["cint"], "ca1_in": units["ca1_in"], "ca1_fb": units["ca1_fb"],
        "ca2_in": units["ca2_in"], "ca2_fb": units["ca2_fb"],
        "csum": units["csum"] / unit, "cout": units["cout"] / unit,
        "a0": a0, "cubic": cubic, "gbw": gbw, "precharge": 0.0,
        "p1m_ns": p1m * 1e9, "p2_ns": p2 * 1e9,
        "vdd": vdd, "vcm": vcm, "vin_cm": vin_cm, "period_ns": period * 1e9,
    }
    wake, stop = step_timing(HERE / "step.sp")
    step = run_model(folder, "model_step", {**settings, "vdiff": float(np.median(stimulus[after])),
                                            "wake_ns": wake, "stop_ns": stop})
    model_gain, model_cutoff = released_cutoff(*released_step(step), STEP_SAMPLES)

    # model on two tones at the band edge
    clock = 1 / period
    tones = {}
    for index, cycles in enumerate(TONE_CYCLES, start=1):
        frequency = cycles * clock / TONE_SAMPLES
        tones[f"tone{index}_hz"] = frequency
        tones[f"tone{index}_v"] = TONE_OUTPUT_V / design_gain(units, frequency, clock)
    record = run_model(folder, "model_tones", {**settings, **tones, "wake_ns": wake, "record_from": TONE_START_NS,
                                               "stop_ns": TONE_START_NS + (TONE_SAMPLES + 2) * period * 1e9})
    if abs(clock_period(record) - period) > 1e-3 * period:
        raise MeasureError("the model's clock period differs from the transistor bench's")
    _, levels = sampled(record)
    if levels.size < TONE_SAMPLES:
        raise MeasureError(f"the tone record holds {levels.size} samples, not {TONE_SAMPLES}")
    im3 = im3_dbc(levels[:TONE_SAMPLES], *TONE_CYCLES)

    return {
        "cutoff_error_pct": error_pct(model_cutoff, transistor_cutoff),
        "im3_dbc": im3,
        "transistor_cutoff_mhz": transistor_cutoff / 1e6,
        "model_cutoff_mhz": model_cutoff / 1e6,
        "transistor_gain_db": transistor_gain,
        "model_gain_db": model_gain,
        "a0_db": 20 * np.log10(a0),
        "cubic_per_v2": cubic,
        "gbw_mhz": gbw / 1e6,
        "unit_ff": unit * 1e15,
        "p1m_ns": p1m * 1e9,
        "p2_ns": p2 * 1e9,
    }


def main():
    try:
        report(measure())
    except MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
