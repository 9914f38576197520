# ------------------------------------------------------------------------------
# model.py    Icarus runs of the loop model and their results
# ------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import numpy as np

from .spice import SimulationError
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
SOURCES = ["caylock_params.sv", "caylock_loop_gain.sv", "caylock_detector.sv", "caylock_pump.sv",
           "caylock_filter.sv", "caylock_oscillator.sv", "caylock_divider.sv", "caylock_model.sv"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def model_sources():
    return [MODEL / name for name in SOURCES]


def logic_sources(folder=RTL):
    """The control logic's sources, caylock_ctrl.sv among them."""
    folder = Path(folder)
    if not (folder / "caylock_ctrl.sv").is_file():
        raise SimulationError(f"no control logic at {folder / 'caylock_ctrl.sv'}")
    return sorted(folder.glob("*.sv"))


def compile_bench(folder, name, sources, top):
    """Compile with iverilog -g2012 into folder/name.vvp, and return its path."""
    image = (Path(folder) / f"{name}.vvp").resolve()
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed on {top}: {(done.stdout + done.stderr).strip()[:2000]}")
    return image


def simulate(image, plusargs, folder, log):
    """Run a compiled bench with vvp; a $fatal or a non-zero exit raises."""
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(folder) / log).write_text(text)
    if done.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise SimulationError(f"{Path(image).name} failed: {text.strip()[-2000:]}")
    return text


def keyed(line):
    """Words of a 'key value key value' line as a dict, numbers as floats."""
    words = line.split()
    if len(words) % 2:
        raise MeasurementError(f"not a list of keys and values: {line!r}")
    result = {}
    for key, value in zip(words[::2], words[1::2]):
        result[key] = float(value) if re.fullmatch(NUMBER, value) else value
    return result


def result_line(text, tag):
    """The one line of a run's output that starts with tag, as a dict."""
    lines = [line for line in text.splitlines() if line.split()[:1] == [tag]]
    if len(lines) != 1:
        raise MeasurementError(f"the run printed {len(lines)} '{tag}' lines, not one")
    words = lines[0].split(None, 1)
    return keyed(words[1] if len(words) > 1 else "")


# ------------------------------------------------------------------------------
# Sequencer timing
# ------------------------------------------------------------------------------
def sequencer_delay(folder, logic):
    """Time from EN to VCO_EN after START, as the control logic sequences them."""
    image = compile_bench(folder, "sequence", [MODEL / "caylock_params.sv", *logic, MODEL / "tb_sequence.sv"],
                          "tb_sequence")
    text = simulate(image, [], folder, "sequence.log")
    found = result_line(text, "sequence")
    if "vco_en_s" not in found or "en_s" not in found:
        raise MeasurementError("the control logic never raised EN and VCO_EN after START")
    delay = found["vco_en_s"] - found["en_s"]
    if not delay > 0:
        raise MeasurementError(f"VCO_EN rose {delay:g} s after EN")
    return delay


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------
def cold_start(folder, image, params, ratio, limit, steps=None):
    """The logic's cold start at N = ratio on the model: its result line as a dict. steps sets the
    ring's integration steps a cycle, the model's own when None."""
    plusargs = [f"+params={Path(params).resolve()}", f"+n={ratio}", f"+limit={limit}"]
    if steps is not None:
        plusargs.append(f"+steps_per_cycle={steps}")
    text = simulate(image, plusargs, folder, f"cold_n{ratio}.log")
    result = result_line(text, "result")
    if result.get("n") != ratio:
        raise MeasurementError(f"the cold start ran N = {result.get('n')}, not {ratio}")
    return result


# ------------------------------------------------------------------------------
# Phase step on given REF edges
# ------------------------------------------------------------------------------
def read_edges(path):
    """{'ref': times, 'fb': times, 'ck': times, 'preset_v': v, 'vc1': v} from the step bench's file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no edge file at {path}")
    edges = {"ref": [], "fb": [], "ck": []}
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise MeasurementError(f"line {number} of {path} is not 'name time': {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasurementError(f"line {number} of {path} holds no number: {line!r}") from None
        if words[0] in edges:
            edges[words[0]].append(value)
        elif words[0] in ("preset_v", "vc1"):
            values[words[0]] = value
        else:
            raise MeasurementError(f"line {number} of {path} names {words[0]!r}")
    if "preset_v" not in values or "vc1" not in values:
        raise MeasurementError(f"{path} lacks the preset or the final VC1: the run did not finish")
    return {name: np.array(times) for name, times in edges.items()} | values


def phase_step(folder, image, params, name, band, code, ratio, stop, edges=(), preset=None,
               preset_hz=None, pump=True, freq_scale=1.0, clock=False):
    """Run the model from a preset band, code and VCTRL on the given REF rising edges."""
    folder = Path(folder)
    plusargs = [f"+params={Path(params).resolve()}", f"+band={band}", f"+icp={code}", f"+n={ratio}", f"+stop={stop:.9e}",
                f"+out={name}.edges", f"+cp_en={int(pump)}", f"+freq_scale={freq_scale:.12f}"]
    if preset is not None:
        plusargs.append(f"+vctrl0={preset:.9f}")
    elif preset_hz is not None:
        plusargs.append(f"+preset_hz={preset_hz:.9e}")
    else:
        raise MeasurementError("the step needs a preset voltage or frequency")
    if len(edges):
        np.savetxt(folder / f"{name}.ref", np.asarray(edges), fmt="%.15e")
        plusargs.append(f"+edges={name}.ref")
    if clock:
        plusargs.append("+clock")
    simulate(image, plusargs, folder, f"{name}.log")
    return read_edges(folder / f"{name}.edges")
