#!/usr/bin/env python3
"""Crossing runs outside CI, recorded in doc/crossings.rst.

The four corners of the specification pair slow transistors with high passives and fast ones
with low. This runs each block's shortest bench once where the specification's ranges cross
them the other way, and at the fast hot corner on the low supply.
"""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build/crossings")
SCRATCH = BUILD / "crossings.toml"
RECORD = Path("doc/crossings.rst")
MAIN = "signoff/daric.toml"

# corners that the locked limits do not hold, for the scratch configuration only
SCRATCH_CORNERS = """include = "signoff/daric.toml"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.62
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_high"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
"""

CROSSINGS = (
    ("ss_cold_low", "ss, -20 C, 1.62 V, res and cap low", str(SCRATCH), "ss_cold_low", None),
    ("ff_hot_1v62", "ff, 85 C, 1.62 V, res and cap low", MAIN, "ff_hot", "vdd=1.62"),
    ("ff_hot_high", "ff, 85 C, 1.98 V, res and cap high", str(SCRATCH), "ff_hot_high", None),
)

# shortest bench of each block: ota, cmfb and ccm, clkgen and lsc_drv, core, ccm's common-mode
# step, then tinj and the whole circuit
BENCHES = (
    ("stability", ("pm_dm_deg", "pm_cm_deg", "pm_ccm_deg", "a0_db")),
    ("clocks", ("nest_step_ns", "gap_2_1_ns", "smp_lead_ns")),
    ("leakage", ("leak_pa",)),
    ("switch_ron", ("ron_t_mid_kohm", "ron_tg12_mid_kohm", "ron_p_mid_kohm", "ron_p_low_kohm",
                    "ron_p_high_kohm")),
    ("ccm", ("sense_cm_step_mv", "pad_offset_ff")),
    ("system", ("test_mv", "gain_mv_ff", "nl_pct", "startup_err_pct", "idd_ua", "startup_cm_step_mv",
                "selftest_ratio")),
)

# signoff sim output
ROW = re.compile(r"^row (\w+), (.*)$")
FIGURES = re.compile(r"^(\w+) [^:]+: (.*)$")
PAIR = re.compile(r"(\w+)=([^,\s]+)")
BOUND = re.compile(r"\((at (?:least|most) [^)]*)\)")
VERDICT = re.compile(r"^([^:]*):")


def command(crossing, bench):
    label, _, config, corner, at = crossing
    words = ["signoff", "sim", config, bench, "--corner", corner]
    if at:
        words += ["--at", at]
    return words + ["--out", str(BUILD / f"{label}.{bench}")]


def run(crossing, bench):
    words = command(crossing, bench)
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    (ROOT / BUILD / f"{crossing[0]}.{bench}.log").write_text(done.stdout + done.stderr)
    figures, rows, errors = {}, {}, []
    for line in done.stdout.splitlines():
        row = ROW.match(line)
        if row:
            rows[row.group(1)] = row.group(2)
            continue
        found = FIGURES.match(line)
        if found and found.group(1) == bench:
            pairs = PAIR.findall(found.group(2))
            if pairs:
                figures.update(pairs)
            else:
                errors.append(found.group(2))
    if not figures and not errors:
        errors.append(f"nothing printed, signoff sim exited with {done.returncode}")
    return " ".join(words), figures, rows, errors


def spec_rows():
    # rows held at every corner first, so that a figure is judged by its general row
    specs = []
    for path in ("signoff/daric.limits.toml", MAIN):
        data = tomllib.loads((ROOT / path).read_text())
        specs += [spec for spec in data.get("spec", []) if not spec.get("stretch")]
    specs.sort(key=lambda spec: "corners" in spec)
    return {spec["name"]: spec["figure"].split(".", 1)[1] for spec in specs}


ROW_FIGURES = {}


def table(lines, header, body, widths):
    lines += [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")


def judged(figure, figures, rows, errors):
    if errors:
        return "no value: " + "; ".join(errors), ""
    value = figures.get(figure, "not printed")
    for row_name, row_figure in ROW_FIGURES.items():
        if row_figure == figure and row_name in rows:
            bound = BOUND.search(rows[row_name])
            verdict = VERDICT.match(rows[row_name]).group(1).replace(" on the schematic", "")
            return f"{value} ({verdict})", f"{row_name}, {bound.group(1) if bound else ''}"
    return value, ""


def write_record(results):
    lines = [
        "Crossing runs",
        "=============",
        "",
        "The corners of the specification pair slow transistors with high passives and fast ones",
        "with low. Each block's shortest bench was run once, outside CI, where the ranges of the",
        "specification cross them the other way, and at the fast hot corner on the low supply.",
        "Every figure comes from the extracted core and the schematics of the other blocks, with",
        "the kit's models and estimated wire loads outside the core.",
        "",
        "This file is generated by ``make crossings`` (bench/crossings.py). The two corners that",
        "the specification does not list are defined in a scratch configuration,",
        "build/crossings/crossings.toml, which includes signoff/daric.toml. A run that gave no",
        "figure is listed with its reason.",
        "",
    ]
    table(lines, ["Crossing", "Process, temperature, supply, passives", "Set by"],
          [[label, words, f"corner {corner}" + (f" with ``--at {at}``" if at else
                                                 " of the scratch configuration")]
           for label, words, _, corner, at in CROSSINGS],
          "16 50 34")

    body = []
    for bench, names in BENCHES:
        for figure in names:
            cells, limit = [], ""
            for crossing in CROSSINGS:
                _, found, rows, errors = results[(crossing[0], bench)]
                value, row = judged(figure, found, rows, errors)
                cells.append(value)
                limit = limit or row
            body.append([bench, figure, limit or "none"] + cells)
    lines += ["Results", "-------", "",
              "A verdict in parentheses is signoff's, against the row named beside the figure.", ""]
    table(lines, ["Bench", "Figure", "Row, limit"] + [crossing[0] for crossing in CROSSINGS],
          body, "10 16 22 17 17 17")

    lines += ["Commands", "--------", "",
              "Each figure above comes from the command of its bench and crossing.", ""]
    table(lines, ["Bench", "Crossing", "Command"],
          [[bench, crossing[0], f"``{results[(crossing[0], bench)][0]}``"]
           for bench, _ in BENCHES for crossing in CROSSINGS],
          "10 14 76")
    (ROOT / RECORD).write_text("\n".join(lines).rstrip() + "\n")


def main():
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    (ROOT / SCRATCH).write_text(SCRATCH_CORNERS)
    ROW_FIGURES.update(spec_rows())
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench, _ in BENCHES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(lambda job: run(*job), jobs))
    results = {(crossing[0], bench): result for (crossing, bench), result in zip(jobs, done)}
    write_record(results)
    wanted = dict(BENCHES)
    failed = [(label, bench) for (label, bench), result in results.items()
              if result[3] or not set(wanted[bench]) <= set(result[1])]
    for label, bench in failed:
        print(f"crossings: {bench} at {label} left figures out", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
