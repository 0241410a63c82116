#!/usr/bin/env python3
"""Offset spread over the nine split-bus conditions, whole front end on one settled run."""

import os
import re
import subprocess
import sys
from pathlib import Path

import bustrim

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daric import extract, post, records  # noqa: E402

PHASES = ("ph1n2", "ph1n", "ph1", "ph2")
DESIGN = ("daric_fe", "wireload")
MODELS = ("sensor", "nextstage", "environment", "bus")

# conversion k runs phase 1 from 10 + 10 k us and is read where smp falls at 20 + 10 k us
SETTLE = 1
GAIN_STEPS_FF = (3, -3)
FIRST_BUS = SETTLE + len(GAIN_STEPS_FF)
COUNT = FIRST_BUS + len(bustrim.CONDITIONS)


def phase1_start_us(k):
    return 10 + 10 * k


def main_deck(header, netlist, vdd, trim):
    lines = ["daric offset_spread: nine bus conditions, switched between conversions",
             f".include {header}", f".include {netlist}", f".param vdd={vdd:g}"]
    lines += [f".include {ROOT / 'design' / name}.spice" for name in DESIGN]
    lines += [f".include {ROOT / 'bench' / 'models' / name}.spice" for name in MODELS]

    # the clock generator drives bus a and bus b lines into the front end's phase inputs
    clk_ports = " ".join(f"{phase}{bus}_g" for bus in "ab" for phase in PHASES)
    lines.append(f"xclk mclk ibclk {clk_ports} smp vdd 0 clkgen")
    for phase in PHASES:
        lines.append(f"xla_{phase} {phase}a_g {phase}a vdd 0 bus_a")
        lines.append(f"xlb_{phase} {phase}b_g {phase}b vdd 0 bus_b")
    fe_ports = " ".join(f"{phase}{bus}" for bus in "ab" for phase in PHASES)
    lines.append(f"xfe inp inn mass outp outn vref vcm ibias ibclk tst_en tst_pol {fe_ports} vdd 0 daric_fe")
    lines += ["vtest test_s 0 0",
              "xbuf_en test_s 0 0 vdd vdd tst_en sky130_fd_sc_hd__buf_2",
              "xbuf_pol test_s 0 0 vdd vdd tst_pol sky130_fd_sc_hd__buf_2",
              "xsensor mass inp inn dc sensor",
              "xnext outp outn smp vcm vdd 0 nextstage"]

    # +3 and -3 fF for the gain, then zero input through the bus conditions
    points = ["0 0"]
    for k, value in enumerate(GAIN_STEPS_FF, start=SETTLE):
        t = phase1_start_us(k) + 1
        previous = 0 if k == SETTLE else GAIN_STEPS_FF[k - SETTLE - 1]
        points += [f"{t - 0.1:g}u {previous}", f"{t:g}u {value}"]
    t = phase1_start_us(FIRST_BUS) + 1
    points += [f"{t - 0.1:g}u {GAIN_STEPS_FF[-1]}", f"{t:g}u 0"]
    lines.append(f"vdc dc 0 pwl({' '.join(points)})")

    end_us = phase1_start_us(COUNT) + 0.2
    lines += [".option method=gear",
              ".save v(outp) v(outn) v(smp) v(vhalf)",
              ".control", "set num_threads=1"]
    for n in range(len(bustrim.CONDITIONS)):
        lines.append(f"stop when time = {phase1_start_us(FIRST_BUS + n) + 1}u")
    lines.append(f"tran 10n {end_us:g}u 0 50n")
    for condition in trim["conditions"]:
        for phase in PHASES:
            lines.append(f"alter @r.xlb_{phase}.xrdelay.rbody[resistance] = {condition['rdelay']:.6g}")
            lines.append(f"alter @r.xlb_{phase}.xrslew.rbody[resistance] = {condition['rslew']:.6g}")
        lines.append("resume")

    lines.append("let vod = v(outp) - v(outn)")
    lines.append(f"echo \"daric_record_begin offset_spread {COUNT}\"")
    for k in range(COUNT):
        lines += ["unlet vk",
                  f"meas tran vk find vod when v(smp)=v(vhalf) fall=1 td={phase1_start_us(k) + 9.5}u",
                  "let mv = vk * 1000"]
        if k < SETTLE:
            kind, value = "settle", 0
        elif k < FIRST_BUS:
            kind, value = "step", GAIN_STEPS_FF[k - SETTLE]
        else:
            kind, value = "bus", k - FIRST_BUS
        lines.append(f"echo \"daric_record offset_spread {k} {kind} {value} $&mv\"")
    lines += ["echo \"daric_record_end offset_spread\"", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"offset_spread: signoff environment incomplete: {error}", file=sys.stderr)
        return 1

    try:
        trim = bustrim.trim_bus(header, netlist, workdir, vdd)
        deck = workdir / "offset_spread.sp"
        deck.write_text(main_deck(header, netlist, vdd, trim))
        process = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                                 capture_output=True, text=True, timeout=3600)
        log = process.stdout + process.stderr
        (workdir / "offset_spread.log").write_text(log)
        if process.returncode != 0:
            raise RuntimeError(f"ngspice exited with {process.returncode}")
        if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
            raise RuntimeError("ngspice reported an error, see offset_spread.log")
        figures = post.offset_spread_figures(records.parse(log, "offset_spread"))
    except (bustrim.TrimError, records.RecordError, extract.ExtractError,
            OSError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"offset_spread: {error}", file=sys.stderr)
        return 1

    delay, slew_low, slew_high = bustrim.reach(trim)
    figures.update(bus_delay_ps=delay, bus_slew_lo=slew_low, bus_slew_hi=slew_high)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
