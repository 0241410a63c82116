"""Parameters of the real-number model from block runs, and runs of the model in Icarus."""

import math
import re
import subprocess
from pathlib import Path

from daric import extract, records

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "daric_model.sv", ROOT / "model" / "daric_model_tb.sv")
TOP = "daric_model_tb"

PARAMETERS = ("CI_FF", "CS_FF", "SENSE_STEP", "A0", "A0_NEG", "A0_POS", "CT_FF", "OFFSET_FF", "OFFSET_FF_PER_PS",
              "OFFSET_FF_PER_OCTAVE", "NOISE_FF")


class ModelError(ValueError):
    """A block run or model run that cannot give its figure."""


def printed(text, name):
    """The last value printed as NAME = VALUE in an ngspice log."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if not matches:
        raise ModelError(f"the log does not print {name}")
    try:
        value = float(matches[-1])
    except ValueError:
        raise ModelError(f"{name} = {matches[-1]} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} = {matches[-1]} is not finite")
    return value


def block_parameters(text):
    """Model parameters that the block runs print, the phase-2 transfer for the noise, and the
    CCM plates as a figure that the model does not use."""
    parameters = {name: printed(text, name.lower()) for name in ("A0", "A0_NEG", "A0_POS")}
    parameters["CI_FF"] = 0.5 * (abs(printed(text, "ci_p_ff")) + abs(printed(text, "ci_n_ff")))
    parameters["CCM_FF"] = 0.5 * (abs(printed(text, "ccm_p_ff")) + abs(printed(text, "ccm_n_ff")))
    parameters["CT_FF"] = 0.5 * (abs(printed(text, "ct_p_ff")) + abs(printed(text, "ct_n_ff")))
    parameters["CS_FF"] = 1000 * printed(text, "c_s_pf")
    parameters["PHASE2_MV_FF"] = printed(text, "phase2_mv_ff")
    for name, value in parameters.items():
        if value <= 0:
            raise ModelError(f"{name} = {value:g} is not positive")
    return parameters


def sense_step(text, vref_v):
    """Common step of the sense nodes over phase 2 as a fraction of VREF, from sense_step_mv."""
    step = printed(text, "sense_step_mv") / (1000 * vref_v)
    if abs(step) >= 1:
        raise ModelError(f"a common step of {step:g} VREF is not a step of the sense nodes")
    return step


def transfer_gain(result, steps_ff):
    """Gain through the step conversions and the matched-bus conversion at zero input."""
    points = [record for record in result if record.kind == "step"]
    points += [record for record in result if record.kind == "bus" and record.input_ff == 0]
    if sorted(record.input_ff for record in points) != sorted(list(steps_ff) + [0]):
        raise ModelError(f"the transfer needs one conversion at each of {sorted(list(steps_ff) + [0])} fF")
    gain, _ = extract.fit_line([r.input_ff for r in points], [r.vout_mv for r in points])
    return gain


def bus_timing(edges, conditions):
    """Bus B against bus A at the phase ports, averaged over the four phases of each condition.

    Returns one (delay in ps, slew ratio in octaves) pair per condition, in condition order."""
    found = {}
    for edge in edges:
        if edge.phase not in extract.BUS_EDGES or edge.edge != extract.BUS_EDGES[edge.phase]:
            raise ModelError(f"edge {edge.phase} {edge.edge} is not a releasing edge of a phase")
        if edge.bus not in ("a", "b"):
            raise ModelError(f"unknown bus '{edge.bus}'")
        if not 0 <= edge.condition < conditions:
            raise ModelError(f"bus condition {edge.condition} is not one of {conditions}")
        if edge.transition_ps <= 0:
            raise ModelError(f"transition of {edge.phase}{edge.bus} in condition {edge.condition} "
                             "is not positive")
        key = (edge.condition, edge.phase, edge.bus)
        if key in found:
            raise ModelError(f"edge {edge.phase}{edge.bus} of condition {edge.condition} given twice")
        found[key] = edge

    timing = []
    for condition in range(conditions):
        delays, octaves = [], []
        for phase in extract.BUS_EDGES:
            try:
                a, b = found[(condition, phase, "a")], found[(condition, phase, "b")]
            except KeyError:
                raise ModelError(f"condition {condition} has no {phase} edge on both buses") from None
            delays.append(b.time_ps - a.time_ps)
            octaves.append(math.log2(b.transition_ps / a.transition_ps))
        timing.append((sum(delays) / len(delays), sum(octaves) / len(octaves)))
    return timing


def offset_plane(timing, offsets_ff):
    """Offset, its slope on bus delay and its slope on slew octaves, through three conversions.

    TIMING holds (delay in ps, octaves) for each conversion and OFFSETS_FF its offset."""
    if len(timing) != 3 or len(offsets_ff) != 3:
        raise ModelError("the offset plane needs exactly three bus conditions")
    (d0, s0), (d1, s1), (d2, s2) = timing
    o0, o1, o2 = offsets_ff
    determinant = (d1 - d0) * (s2 - s0) - (d2 - d0) * (s1 - s0)
    # with 30 ps to an octave, the triangle of the three conditions must not be flat
    longest = max((da - db) ** 2 / 900 + (sa - sb) ** 2
                  for (da, sa), (db, sb) in ((timing[0], timing[1]), (timing[1], timing[2]), (timing[0], timing[2])))
    if longest == 0 or abs(determinant) / 30 < 0.01 * longest:
        raise ModelError("the bus conditions do not separate delay from slew")
    per_ps = ((o1 - o0) * (s2 - s0) - (o2 - o0) * (s1 - s0)) / determinant
    per_octave = ((d1 - d0) * (o2 - o0) - (d2 - d0) * (o1 - o0)) / determinant
    return o0 - per_ps * d0 - per_octave * s0, per_ps, per_octave


def gain_error_pct(model_gain, transistor_gain):
    if transistor_gain <= 0:
        raise ModelError(f"transistor gain {transistor_gain:g} mV/fF is not positive")
    return 100.0 * abs(model_gain - transistor_gain) / transistor_gain


def run(parameters, stimulus, folder, noise=False, seed=1):
    """Run the model on STIMULUS, rows of (dc_ff, delay_ps, slew_ratio, tst_en, tst_pol).

    Returns the output of each conversion in mV."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    folder = Path(folder)
    stimulus_path = folder / "model_stimulus.txt"
    stimulus_path.write_text("".join(f"{dc:.9g} {delay:.9g} {ratio:.9g} {int(en)} {int(pol)}\n"
                                     for dc, delay, ratio, en, pol in stimulus))
    binary = folder / "daric_model.vvp"
    overrides = []
    for name in PARAMETERS:
        overrides += ["-P", f"{TOP}.{name}={float(parameters[name]):.12g}"]
    overrides += ["-P", f"{TOP}.NOISE_ON={1 if noise else 0}", "-P", f"{TOP}.SEED={int(seed)}"]
    try:
        subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *overrides,
                        *map(str, SOURCES)], check=True, capture_output=True, text=True, timeout=120)
        process = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus_path}",
                                  f"+count={len(stimulus)}"], capture_output=True, text=True,
                                 timeout=600)
    except subprocess.CalledProcessError as error:
        raise ModelError(f"iverilog failed: {error.stderr.strip()}") from None
    except (OSError, subprocess.SubprocessError) as error:
        raise ModelError(f"the model did not run: {error}") from None
    (folder / "daric_model.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0 or "daric_model_tb:" in process.stdout:
        raise ModelError("the model run failed, see daric_model.log")
    try:
        result = records.parse(process.stdout, "model")
    except records.RecordError as error:
        raise ModelError(f"model records: {error}") from None
    if len(result) != len(stimulus):
        raise ModelError(f"the model gave {len(result)} conversions for {len(stimulus)}")
    return [record.vout_mv for record in result]
