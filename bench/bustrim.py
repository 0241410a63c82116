#!/usr/bin/env python3
"""Trim of the split clock bus model: bus B against bus A at the LSC inputs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUS_MODEL = ROOT / "bench" / "models" / "bus.spice"

DELAYS_PS = (-30.0, 0.0, 30.0)
SLEW_RATIOS = (0.5, 1.0, 2.0)
CONDITIONS = [(delay, ratio) for delay in DELAYS_PS for ratio in SLEW_RATIOS]

DELAY_TOLERANCE_PS = 0.05 * 30.0
SLEW_TOLERANCE = 0.05
DELAY_AIM_PS = 0.3
SLEW_AIM = 0.01
MAX_STEPS = 10
MIN_OHMS = 1.0

# first guesses, refined by secant steps
DELAY_SLOPE_PS_PER_OHM = 0.035
SLEW_OFFSET_OHMS = 300.0

RESULT = re.compile(r"^trim_(\w+)\s*=\s*(\S+)", re.MULTILINE)


class TrimError(RuntimeError):
    pass


def replica_deck(header, netlist, vdd, rdelay, rslew):
    """One bench pulse through kit inverters into bus A and one bus B line a condition."""
    low, mid, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    lines = [
        "bus b against bus a at the lsc inputs",
        f".include {header}",
        f".include {netlist}",
        f".include {BUS_MODEL}",
        f"vdd vdd 0 {vdd}",
        f"vin src 0 pulse {vdd} 0 1n 100p 100p 5n 10n",
        "xn1 src1 src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xp1 src1 src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn2 drive src1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xp2 drive src1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "xa drive la vdd 0 bus_a",
        "xlsca la ga gab vdd 0 lsc_drv",
    ]
    for k in range(len(rdelay)):
        lines.append(f"xb{k} drive lb{k} vdd 0 bus_b")
        lines.append(f"xlscb{k} lb{k} gb{k} gbb{k} vdd 0 lsc_drv")
    lines += [
        ".tran 1p 4n 0 1p",
        ".option num_threads=1",
        ".control",
        "set num_threads=1",
    ]
    for k, (rd, rs) in enumerate(zip(rdelay, rslew)):
        if rd is not None:
            lines.append(f"alter @r.xb{k}.xrdelay.rbody[resistance] = {rd:.6g}")
        if rs is not None:
            lines.append(f"alter @r.xb{k}.xrslew.rbody[resistance] = {rs:.6g}")
    lines += [
        "run",
        f"meas tran ta when v(la)={mid:.6g} fall=1",
        f"meas tran fa trig v(la) val={high:.6g} fall=1 targ v(la) val={low:.6g} fall=1",
        "let rd = @r.xa.xline.xrdelay.rbody[resistance]",
        "let rs = @r.xa.xline.xrslew.rbody[resistance]",
        "echo trim_rdelay_a = $&rd",
        "echo trim_rslew_a = $&rs",
        "echo trim_ta = $&ta",
        "echo trim_fa = $&fa",
    ]
    for k in range(len(rdelay)):
        lines += [
            f"meas tran tb{k} when v(lb{k})={mid:.6g} fall=1",
            f"meas tran fb{k} trig v(lb{k}) val={high:.6g} fall=1 targ v(lb{k}) val={low:.6g} fall=1",
            f"let rd = @r.xb{k}.xrdelay.rbody[resistance]",
            f"let rs = @r.xb{k}.xrslew.rbody[resistance]",
            f"echo trim_rdelay_{k} = $&rd",
            f"echo trim_rslew_{k} = $&rs",
            f"echo trim_tb{k} = $&tb{k}",
            f"echo trim_fb{k} = $&fb{k}",
        ]
    lines += ["echo trim_done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def run_replica(header, netlist, vdd, folder, rdelay, rslew):
    """Runs one replica in its own folder; returns the bus A and bus B edges."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "replica.sp"
    deck.write_text(replica_deck(header, netlist, vdd, rdelay, rslew))
    process = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                             capture_output=True, text=True, timeout=600)
    log = process.stdout + process.stderr
    (folder / "replica.log").write_text(log)
    if process.returncode != 0 or "trim_done = 1" not in log:
        raise TrimError(f"replica simulation failed in {folder}")
    if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise TrimError(f"replica simulation reported an error in {folder}")
    values = {}
    for name, text in RESULT.findall(log):
        try:
            values[name] = float(text)
        except ValueError as error:
            raise TrimError(f"unparsed result {name} = {text} in {folder}") from error
    count = len(rdelay)
    needed = ["ta", "fa", "rdelay_a", "rslew_a"]
    needed += [f"{key}{k}" for k in range(count) for key in ("tb", "fb")]
    needed += [f"{key}_{k}" for k in range(count) for key in ("rdelay", "rslew")]
    missing = [name for name in needed if name not in values]
    if missing:
        raise TrimError(f"missing results {missing} in {folder}")
    if values["fa"] <= 0:
        raise TrimError(f"bus A fall time not positive in {folder}")
    edges = []
    for k in range(count):
        if values[f"fb{k}"] <= 0:
            raise TrimError(f"bus B fall time not positive in {folder}")
        edges.append({
            "delay_ps": (values[f"tb{k}"] - values["ta"]) * 1e12,
            "slew_ratio": values[f"fb{k}"] / values["fa"],
            "rdelay": values[f"rdelay_{k}"],
            "rslew": values[f"rslew_{k}"],
        })
    nominal = {"rdelay": values["rdelay_a"], "rslew": values["rslew_a"],
               "fall_a_ps": values["fa"] * 1e12}
    return nominal, edges


def secant(x, y, target, slope_guess):
    """Next value of one resistor from its last two points, or from a slope guess."""
    if len(x) >= 2 and x[-1] != x[-2] and y[-1] != y[-2]:
        slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
    else:
        slope = slope_guess
    if slope <= 0:
        slope = slope_guess
    step = (target - y[-1]) / slope
    # keep a step within a factor of 3 of the present value
    limit = 2.0 * max(x[-1], 300.0)
    step = max(-limit, min(limit, step))
    return max(MIN_OHMS, x[-1] + step)


def trim_bus(header, netlist, workdir, vdd, max_steps=MAX_STEPS):
    """Trims bus B's delay and slew resistor bodies for the nine conditions.

    Returns a dict: "nominal" holds bus A's rdelay and rslew bodies (ohm) and
    its fall time at the LSC input (fall_a_ps); "conditions" lists, for each
    (delay_ps, slew_ratio) target, the trimmed bodies rdelay and rslew (ohm,
    the values to give @r.<line>.xrdelay.rbody[resistance] and
    @r.<line>.xrslew.rbody[resistance]) and the reached delay_ps and
    slew_ratio. Raises TrimError on a failed simulation or no convergence.
    """
    workdir = Path(workdir)
    count = len(CONDITIONS)
    run = 0

    def simulate(rdelay, rslew):
        nonlocal run
        folder = workdir / "bustrim" / f"run{run:02d}"
        run += 1
        return run_replica(header, netlist, vdd, folder, rdelay, rslew)

    nominal, edges = simulate([None] * count, [None] * count)
    rdelay = [nominal["rdelay"]] * count
    rslew = [nominal["rslew"]] * count

    # slew first, because the delay section does not move the edge at the lsc input
    history = [([rslew[k]], [edges[k]["slew_ratio"]]) for k in range(count)]
    for _ in range(max_steps):
        pending = [k for k, (_, ratio) in enumerate(CONDITIONS)
                   if abs(edges[k]["slew_ratio"] / ratio - 1) > SLEW_AIM]
        if not pending:
            break
        for k in pending:
            ratio = CONDITIONS[k][1]
            xs, ys = history[k]
            slope = edges[k]["slew_ratio"] / (rslew[k] + SLEW_OFFSET_OHMS)
            rslew[k] = secant(xs, ys, ratio, slope)
        nominal, edges = simulate(rdelay, rslew)
        for k in range(count):
            history[k][0].append(rslew[k])
            history[k][1].append(edges[k]["slew_ratio"])

    history = [([rdelay[k]], [edges[k]["delay_ps"]]) for k in range(count)]
    for _ in range(max_steps):
        pending = [k for k, (delay, _) in enumerate(CONDITIONS)
                   if abs(edges[k]["delay_ps"] - delay) > DELAY_AIM_PS]
        if not pending:
            break
        for k in pending:
            xs, ys = history[k]
            rdelay[k] = secant(xs, ys, CONDITIONS[k][0], DELAY_SLOPE_PS_PER_OHM)
        nominal, edges = simulate(rdelay, rslew)
        for k in range(count):
            history[k][0].append(rdelay[k])
            history[k][1].append(edges[k]["delay_ps"])

    conditions = []
    for (delay, ratio), edge in zip(CONDITIONS, edges):
        if abs(edge["slew_ratio"] / ratio - 1) > SLEW_TOLERANCE:
            raise TrimError(f"slew ratio {ratio} not reached: {edge['slew_ratio']:.4f}")
        if abs(edge["delay_ps"] - delay) > DELAY_TOLERANCE_PS:
            raise TrimError(f"delay {delay} ps not reached: {edge['delay_ps']:.3f} ps")
        conditions.append({"delay_target_ps": delay, "slew_target": ratio,
                           "rdelay": edge["rdelay"], "rslew": edge["rslew"],
                           "delay_ps": edge["delay_ps"], "slew_ratio": edge["slew_ratio"]})
    return {"nominal": nominal, "conditions": conditions}


def reach(result):
    """Figures of the least mismatch reached: delay magnitude, low and high slew ratio."""
    conditions = result["conditions"]
    delay = min(abs(c["delay_ps"]) for c in conditions if c["delay_target_ps"] != 0)
    slew_low = max(c["slew_ratio"] for c in conditions if c["slew_target"] == 0.5)
    slew_high = min(c["slew_ratio"] for c in conditions if c["slew_target"] == 2.0)
    return delay, slew_low, slew_high


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"bustrim: signoff environment incomplete: {error}", file=sys.stderr)
        return 1
    try:
        result = trim_bus(header, netlist, workdir, vdd)
    except (TrimError, OSError, subprocess.SubprocessError) as error:
        print(f"bustrim: {error}", file=sys.stderr)
        return 1

    nominal = result["nominal"]
    print(f"# bus a: rdelay {nominal['rdelay']:.1f} ohm, rslew {nominal['rslew']:.1f} ohm, "
          f"fall {nominal['fall_a_ps']:.1f} ps", file=sys.stderr)
    for c in result["conditions"]:
        print(f"# {c['delay_target_ps']:+.0f} ps x {c['slew_target']}: rdelay {c['rdelay']:.1f} ohm, "
              f"rslew {c['rslew']:.1f} ohm, reached {c['delay_ps']:+.2f} ps x {c['slew_ratio']:.4f}",
              file=sys.stderr)
    delay, slew_low, slew_high = reach(result)
    print(f"bus_delay_ps = {delay:.3f}")
    print(f"bus_slew_lo = {slew_low:.4f}")
    print(f"bus_slew_hi = {slew_high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
