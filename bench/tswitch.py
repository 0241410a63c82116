#!/usr/bin/env python3
"""Excursion of the T switches' middle nodes as they close and open, whole circuit.

The T switches close 20 to 35 ns after each rising MCLK edge and open 10 to 25 ns after each
falling one, in well under a nanosecond. A largest step that suits a conversion (50 ns) steps
over those edges, so a source that drives nothing puts time points every 0.1 ns into a window
after every MCLK edge, up to the closing after a rising edge and past the opening after a
falling one.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daric import command  # noqa: E402

DESIGN = ("daric_top", "daric_fe", "wireload")
MODELS = ("sensor", "nextstage", "environment")

# phase 1 of conversion k runs from the MCLK edge at 10 + 10 k us to 15 + 10 k us; each input is
# set 1 us into phase 1, so the starts at 30 and 40 us follow full-scale outputs of both signs
INPUTS_FF = (0, 15, -15, 0)
FIRST_EDGE_US = 10
PERIOD_US = 10
# each MCLK edge of a period (rising at 0, falling at 5 us) and its window of fine time points;
# at ss_cold, the slowest corner, the T switches close 33 ns after the rising edge and open
# 16 ns after the falling one
WINDOWS_NS = {0: (5, 45), 5: (5, 35)}
STEP_NS = 0.1
NODES = ("xdut.xfe.xcore.mp", "xdut.xfe.xcore.mn")
FIGURES = ("t_forward_mv", "t_low_v", "t_high_v", "out_forward_mv")

# p+ on an output and the nwell under it: the T switches' output-side pmos (well on vcm) and the
# phase-1 load's pmos (well on its capacitor side)
OUTPUT_JUNCTIONS = (("outn", "vcm"), ("outp", "vcm"),
                    ("outn", "xdut.xfe.xload.lon"), ("outp", "xdut.xfe.xload.lop"))


def fine_steps():
    points = ["0 0", f"{FIRST_EDGE_US}u 0"]
    for edge_us, (start_ns, stop_ns) in WINDOWS_NS.items():
        edge_ns = (FIRST_EDGE_US + edge_us) * 1000
        count = round((stop_ns - start_ns) / STEP_NS)
        points += [f"{edge_ns + start_ns + k * STEP_NS:.1f}n 0" for k in range(count + 1)]
    points.append(f"{FIRST_EDGE_US + PERIOD_US}u 0")
    return f"vfine fine 0 pwl({' '.join(points)}) r={FIRST_EDGE_US}u\nrfine fine 0 1meg"


def input_steps():
    points = ["0 0"]
    for k, value in enumerate(INPUTS_FF):
        t = FIRST_EDGE_US + PERIOD_US * k + 1
        previous = INPUTS_FF[k - 1] if k else 0
        points += [f"{t - 0.1:g}u {previous}", f"{t:g}u {value}"]
    return f"vdc dc 0 pwl({' '.join(points)})"


def deck(header, netlist, vdd):
    end_us = FIRST_EDGE_US + PERIOD_US * (len(INPUTS_FF) - 1) + 0.2
    start_us = FIRST_EDGE_US - 0.1
    lines = ["daric tswitch: T switch middle nodes at each phase-1 start",
             f".include {header}", f".include {netlist}", f".param vdd={vdd:g}"]
    lines += [f".include {ROOT / 'design' / name}.spice" for name in DESIGN]
    lines += [f".include {ROOT / 'bench' / 'models' / name}.spice" for name in MODELS]
    lines += ["vtest test_s 0 0",
              "xbuf_en test_s 0 0 vdd vdd tst_en sky130_fd_sc_hd__buf_2",
              "xbuf_pol test_s 0 0 vdd vdd tst_pol sky130_fd_sc_hd__buf_2",
              input_steps(),
              "xsensor mass inp inn dc sensor",
              "xdut inp inn mass outp outn smp vref vcm ibias mclk tst_en tst_pol vdd 0 daric_top",
              "xnext outp outn smp vcm vdd 0 nextstage",
              fine_steps(),
              ".option method=gear",
              ".save " + " ".join(f"v({node})" for node in NODES + ("outp", "outn", "vcm",
                                                                    "xdut.xfe.xload.lon",
                                                                    "xdut.xfe.xload.lop")),
              ".control",
              "set num_threads=1",
              f"tran 10n {end_us:g}u 0 50n"]

    # p+ on a middle node forward-biases into the vcm well above it, n+ into the substrate
    # below ground
    window = f"from={start_us:g}u to={end_us:g}u"
    for index, node in enumerate(NODES):
        lines += [f"let above{index} = v({node}) - v(vcm)",
                  f"meas tran peak{index} max above{index} {window}",
                  f"meas tran low{index} min v({node}) {window}",
                  f"meas tran high{index} max v({node}) {window}"]

    # larger of two scalars as (a + b + |a - b|) / 2
    lines += ["let peak = (peak0 + peak1 + abs(peak0 - peak1)) / 2",
              "let t_low_v = (low0 + low1 - abs(low0 - low1)) / 2",
              "let t_high_v = (high0 + high1 + abs(high0 - high1)) / 2",
              "let t_forward_mv = 1000 * (peak - t_low_v + abs(peak + t_low_v)) / 2",
              "echo \"t_forward_mv = $&t_forward_mv\"",
              "echo \"t_low_v = $&t_low_v\"",
              "echo \"t_high_v = $&t_high_v\""]

    # output-side junctions over the conversions at both ends of the swing
    swing = f"from={FIRST_EDGE_US + PERIOD_US:g}u to={end_us:g}u"
    for index, (diffusion, well) in enumerate(OUTPUT_JUNCTIONS):
        lines += [f"let bias{index} = v({diffusion}) - v({well})",
                  f"meas tran out{index} max bias{index} {swing}"]
    lines += ["let out_forward = out0",
              *[f"let out_forward = (out_forward + out{k} + abs(out_forward - out{k})) / 2"
                for k in range(1, len(OUTPUT_JUNCTIONS))],
              "let out_forward_mv = 1000 * out_forward",
              "echo \"out_forward_mv = $&out_forward_mv\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        header, netlist, workdir, vdd = command.environment()
        deck_path = workdir / "tswitch.sp"
        deck_path.write_text(deck(header, netlist, vdd))
        log = command.run_ngspice(deck_path, workdir / "tswitch.log")
    except (command.BenchError, OSError) as error:
        print(f"tswitch: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        try:
            value = float(found[-1])
        except (IndexError, ValueError):
            print(f"tswitch: no figure {name} in tswitch.log", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
