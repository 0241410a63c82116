#!/usr/bin/env python3
"""Test charge of the injector and of three earlier test capacitors over the corners, recorded
in doc/selftest_charge.rst.

bench/selftest_charge.sp drives sense nodes held at 0.9 V from the + side of each design and
prints the charge of one test step over 1 fF times VREF, which is the self-test output over the
gain, and the capacitance that each design puts on a sense node in phase 2. The deck is listed
in a scratch configuration that includes signoff/daric.toml and adds the crossing of fast
transistors with high passives.
"""

import re
import resource
import textwrap
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from record_text import source_state, table

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build/selftest_charge")
SCRATCH = BUILD / "selftest_charge.toml"
RECORD = Path("doc/selftest_charge.rst")
BENCH = "selftest_charge"
SOURCES = ("design/tinj.spice", "bench/selftest_charge.sp")

SCRATCH_CONFIG = """include = "signoff/daric.toml"

[[corner]]
name = "ff_hot_high"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[bench]]
name = "selftest_charge"
deck = "bench/selftest_charge.sp"
"""

CORNERS = (
    ("tt", "tt, 27 C, 1.8 V, passives typical"),
    ("ss_cold", "ss, -20 C, 1.62 V, res and cap high"),
    ("ss_hot", "ss, 85 C, 1.62 V, res and cap high"),
    ("ff_hot", "ff, 85 C, 1.98 V, res and cap low"),
    ("ff_hot_high", "ff, 85 C, 1.98 V, res and cap high"),
)

DESIGNS = (
    ("light", "Single plate", "adopted",
     "one MIM plate w = l = 3.01 um (20 fF) with its top plate on the sense node, in tinj"),
    ("t", "T network", "attempt 1",
     "Ca = Cb = 1 and Cc = 10 units of 240 fF (w = l = 10.8 um), middle node reset to vss in "
     "phase 1, bench circuit tee"),
    ("mos", "MOS", "attempt 2",
     "pfet_01v8 w = l = 1.6 um in accumulation, gate on the sense node, well and source and "
     "drain on the plate"),
    ("blend", "MOS and MIM", "attempt 3",
     "pfet_01v8 w = 1.5 um, l = 1.47 um beside a MIM plate w = l = 1 um (2.6 fF)"),
)

# accumulation capacitance against the typical oxide (sw_tox_lv_corner: 4.148 nm, 4.300 nm at
# ss, 4.000 nm at ff), which the kit's ngspice models never apply
OXIDE = {"tt": 1.0, "ss_cold": 4.148 / 4.300, "ss_hot": 4.148 / 4.300, "ff_hot": 4.148 / 4.000,
         "ff_hot_high": 4.148 / 4.000}

# gate area of the blend's pfet over that of the MOS design
BLEND_MOS_SHARE = 1.5 * 1.47 / (1.6 * 1.6)

# why each earlier design was not adopted, written into its own record
REASONS = {
    "t": (
        "The T network built CT from the 240 fF units of Ci (240 fF / 12), so that it would move",
        "with Ci's own edge share. It follows the unit, which moves by +13.4 % and -12.5 % over",
        "the cap corner, and the self-test output over the gain follows CT alone, so its figure",
        "cannot stay near 1. Its middle node (2.9 pF) also reaches the sense node through Cb, and",
        "it put about 220 fF on each sense node, which added to the phase-1 noise through C_S.",
    ),
    "mos": (
        "The pfet in accumulation holds 3 % in simulation only because the kit's ngspice models",
        "leave the gate oxide at its typical thickness at every corner. The corner parameter",
        "sw_tox_lv_corner moves it by +3.7 % at ss and -3.6 % at ff, but the deltox term that",
        "would apply it is commented out wherever the kit's FET models write it (and scaled",
        "there by 0.3). With the oxide term it reads about 0.95 at ss_hot, where the oxide's",
        "-3.5 % adds to the device's own drop at 85 C.",
    ),
    "blend": (
        "The blend takes a MIM share that cancels the oxide's full move at the paired corners, ss",
        "with cap high and ff with cap low. By the plate formula, 1.0 % of the test charge is left",
        "at ss and 0.1 % at ff. In simulation the plate adds to the MOS capacitor's highest figure",
        "(ss_cold) and takes from its lowest (ff_hot), so it reads 1.05 and 0.95 there. With the",
        "oxide term those come back inside 3 %, but the crossing ff_hot_high, fast transistors",
        "with high passives, where the pairing fails, reads about 1.05. The MIM and the gate",
        "oxide come from separate process steps and move independently.",
    ),
}

FIGURES = re.compile(rf"^{BENCH} (\w+): (.*)$")
PAIR = re.compile(r"(\w+)=([^,\s]+)")


def command(corner):
    return ["signoff", "sim", str(SCRATCH), BENCH, "--corner", corner, "--schematic",
            "--out", str(BUILD / corner)]


def run(corner):
    words = command(corner)
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    (ROOT / BUILD / f"{corner}.log").write_text(done.stdout + done.stderr)
    figures, errors = {}, []
    for line in done.stdout.splitlines():
        found = FIGURES.match(line)
        if found and found.group(1) == corner:
            pairs = PAIR.findall(found.group(2))
            if pairs:
                figures.update(pairs)
            else:
                errors.append(found.group(2))
    if not figures and not errors:
        errors.append(f"nothing printed, signoff sim exited with {done.returncode}")
    return " ".join(words), figures, errors


def number(results, corner, figure):
    _, figures, errors = results[corner]
    if errors or figure not in figures:
        return None
    return float(figures[figure])


def value(results, corner, figure, digits=4):
    _, figures, errors = results[corner]
    if errors:
        return "no value: " + "; ".join(errors)
    if figure not in figures:
        return "not printed"
    return f"{float(figures[figure]):.{digits}f}"


def with_oxide(results, corner, design):
    """The simulated figure with the oxide term that the models leave out, for the MOS designs."""
    if design not in ("mos", "blend"):
        return "no MOS part"
    mos = number(results, corner, "ratio_mos")
    own = number(results, corner, f"ratio_{design}")
    if mos is None or own is None:
        return "no value"
    if design == "mos":
        return f"{own * OXIDE[corner]:.4f}"
    return f"{own + BLEND_MOS_SHARE * mos * (OXIDE[corner] - 1):.4f}"


def attempt_record(design):
    number = [d for d, _, status, _ in DESIGNS if status.startswith("attempt")].index(design) + 1
    return Path("doc") / f"selftest_charge_attempt_{number}.rst"


def write_attempt(results, design, name, status, words, state):
    title = f"Self-test charge, {status}: {name}"
    intro = (f"Test capacitor: {words}. This file is generated by ``make selftest-charge`` "
             f"(bench/selftest_charge.py) with the record of the adopted injector, "
             f"{RECORD.as_posix()}. Figures come from the schematics (``--schematic``), one run a "
             "corner without mismatch. The figure is the self-test output over the gain, the test "
             "charge over 1 fF x VREF, and the project's row asks 0.97 to 1.03 at every corner. "
             f"The runs used {state}.")
    lines = [title, "=" * len(title), ""] + textwrap.wrap(intro, 92) + [""]
    lines += list(REASONS[design]) + [""]
    table(lines, ["Corner", "Q / (1 fF x VREF)", "with the oxide term", "load on the sense node (fF)"],
          [[f"{corner} ({words_})", value(results, corner, f"ratio_{design}"),
            with_oxide(results, corner, design), value(results, corner, f"load_{design}_ff", 1)]
           for corner, words_ in CORNERS], "46 18 18 18")
    (ROOT / attempt_record(design)).write_text("\n".join(lines).rstrip() + "\n")


def write_record(results, cpu_seconds, state):
    lines = [
        "Self-test charge",
        "================",
        "",
        "The injector's test capacitor CT is one MIM plate of 20 fF a side (w = l = 3.01 um) with",
        "its top plate on the sense node. In a self-test its bottom plate steps from VREF to",
        "19/20 of VREF at Phi2 on the side chosen by tst_pol, so the 45 mV step puts 0.9 fC on the",
        "sense node, the charge of 1 fF. The plate's switches and the divider sit on the bottom",
        "plate, so the sense node carries CT and its link alone.",
        "",
        "This file is generated by ``make selftest-charge`` (bench/selftest_charge.py). The",
        "testbench bench/selftest_charge.sp holds one sense node of each design at 0.9 V by an",
        "ideal source and counts the charge that leaves it from the opening of the T switches to",
        "the end of phase 2. The figure is that charge over 1 fF x 0.9 V. The same deck drives",
        "copies of each design held in phase 2 from an .ac source, for the capacitance that each",
        "puts on a sense node. Every figure comes from the schematics (``--schematic``) with the",
        "kit's models, one run a corner without mismatch. The crossing corner ff_hot_high is",
        "defined in a scratch configuration, build/selftest_charge/selftest_charge.toml, which",
        f"includes signoff/daric.toml. The runs used {state}.",
        "",
        "Self-test output against the gain",
        "---------------------------------",
        "",
        "The self-test output is (VREF/20) x CT / Ci x (1 - e) and the gain is VREF / Ci x",
        "(1 - e) per fF, where 1 - e is the finite-gain term. Ci and the finite-gain term cancel,",
        "and the divider's ratio is set by equal res_high_po units, so the self-test output over",
        "the gain equals CT / 20 fF. The project's row asks that ratio to stay within 3 % of 1",
        "at every corner, which asks CT to hold its absolute value within 3 %.",
        "",
        "No capacitor of the kit does. A MIM plate follows C = ca (w + dw) (l + dw), and ca",
        "alone moves by -11.0 % and +11.5 % over the cap corner (1.78 and 2.23 against",
        "2.0 fF/um2), so even a plate without edges spans 0.890 to 1.115. The edge term dw",
        "(0.055, 0.15 and 0.245 um) widens that to 0.837 to 1.183 for the 3 um plate and 0.874",
        "to 1.134 for the 240 fF unit. A MOS capacitor in accumulation follows the gate oxide,",
        "whose corner moves it by -3.5 % at ss and +3.7 % at ff, and adds terms of its own in",
        "temperature and threshold. A blend of the two pairs the MIM corner with the transistor",
        "corner, but the two come from separate process steps and move independently. The row",
        "therefore stays out of reach for a test charge made on the chip. The three other",
        "designs recorded below were tried against it, and none holds 3 %. The self-test still",
        "checks the signal path and its sign.",
        "",
        "Test capacitors",
        "---------------",
        "",
        "The single plate is the injector as designed (design/tinj.spice), with its side",
        "selection, switches and divider. The T network was the injector before it and is kept",
        "in the testbench as the bench circuit tee, with the same plate switches and divider",
        "driven by ph1 and ph2 directly. The two MOS capacitors were not adopted. Their plate",
        "steps from 2/20 to 1/20 of VREF through nfet switches, so that the pfet's well stays",
        "0.8 V below its gate and the device stays in accumulation.",
        "",
    ]
    table(lines, ["Design", "Status", "Test capacitor"],
          [[name, status, words] for _, name, status, words in DESIGNS], "16 14 70")

    body = []
    for design, name, _, _ in DESIGNS:
        for corner, words in CORNERS:
            body.append([name, f"{corner} ({words})",
                         value(results, corner, f"ratio_{design}"),
                         with_oxide(results, corner, design)])
    lines += ["Results", "-------", "",
              "The last column adds the oxide term to the MOS designs (see the attempt records",
              "below). For the blend it is added to its pfet's share, 0.861 of the MOS design's",
              "gate area times that design's figure at the corner.", ""]
    table(lines, ["Design", "Corner", "Q / (1 fF x VREF)", "with the oxide term"], body,
          "18 46 18 18")

    body = [[name] + [value(results, corner, f"load_{design}_ff", 1) for corner, _ in CORNERS]
            for design, name, _, _ in DESIGNS]
    lines += [
        "Load on the sense node",
        "----------------------",
        "",
        "The capacitance that each design puts on a sense node in phase 2, in fF, from the",
        "current of the held source at 100 kHz. It counts the test capacitor, the 2 fF wire",
        "estimate of tinj's link to the sense trunk (single plate only) and whatever lies beyond",
        "the capacitor, such as the T network's floating middle node. No switch or junction",
        "touches the sense node in any of the designs.",
        "",
    ]
    table(lines, ["Design"] + [corner for corner, _ in CORNERS], body, "20 16 16 16 16 16")

    lines += [
        "Attempts",
        "--------",
        "",
        "The single plate has a larger edge share than the 240 fF unit, so it follows the MIM",
        "corner further and reads about 1.18 at the ss corners and 0.84 at ff_hot. It was",
        "adopted because it puts about 22 fF on each sense node, where the T network put about",
        "220 fF, which added to the phase-1 noise through C_S.",
        "",
        "Each attempt also has a record of its own, written by the same run:",
        "",
    ]
    lines += [f"- {name}: {attempt_record(design).as_posix()}"
              for design, name, status, _ in DESIGNS if status.startswith("attempt")]
    lines += [
        "",
        "Commands",
        "--------",
        "",
        f"The five runs took {cpu_seconds:.0f} s of CPU in all (signoff and ngspice).",
        "",
    ]
    table(lines, ["Corner", "Command"],
          [[corner, f"``{results[corner][0]}``"] for corner, _ in CORNERS], "16 84")
    (ROOT / RECORD).write_text("\n".join(lines).rstrip() + "\n")


def main():
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    (ROOT / SCRATCH).write_text(SCRATCH_CONFIG)
    state = source_state(ROOT, SOURCES)
    corners = [corner for corner, _ in CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(run, corners))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = usage.ru_utime + usage.ru_stime
    results = dict(zip(corners, done))
    write_record(results, cpu_seconds, state)
    for design, name, status, words in DESIGNS:
        if status.startswith("attempt"):
            write_attempt(results, design, name, status, words, state)
    wanted = {f"ratio_{design}" for design, _, _, _ in DESIGNS}
    wanted |= {f"load_{design}_ff" for design, _, _, _ in DESIGNS}
    failed = [corner for corner, (_, figures, errors) in results.items()
              if errors or not wanted <= set(figures)]
    for corner in failed:
        print(f"selftest-charge: {corner} left figures out", file=sys.stderr)
    for design, name, _, _ in DESIGNS:
        print(name + ": " + ", ".join(f"{corner} {value(results, corner, f'ratio_{design}')}"
                                      for corner in corners))
    print(f"cpu {cpu_seconds:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
