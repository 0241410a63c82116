"""Post scripts for the conversion benches.

    python3 -m daric.post system [LOG] [--json OUT]
    python3 -m daric.post offset_mc [LOG] [--json OUT]
    python3 -m daric.post offset_spread [LOG] [--json OUT]
    python3 -m daric.post ccm [LOG] [--json OUT]

LOG defaults to run.log in $SIGNOFF_DIR. Figures are printed as 'name = value'. With --json the
same figures are written to OUT, through a temporary file, so a failed run leaves no file behind.
"""

import argparse
import json
import os
import sys

from . import extract, records


def largest_step(readings):
    """The step of largest magnitude, with its sign."""
    if not readings:
        raise records.RecordError("no common-mode readings to judge")
    return max((reading.step_mv for reading in readings), key=abs)


def common_mode_of(recs, readings):
    """Common-mode reading of each record, matched by index."""
    if len(readings) != len(recs):
        raise records.RecordError(f"{len(readings)} common-mode records for {len(recs)} conversions")
    return {reading.index: reading for reading in readings}


def system_figures(recs, valid, readings=None):
    if len(valid) != len(recs):
        raise records.RecordError(f"{len(valid)} valid records for {len(recs)} conversions")
    blanked = [r.index for r in recs if r.kind in ("test", "step") and not valid[r.index]]
    if blanked:
        raise records.RecordError(f"conversions {blanked} were taken while valid was low")

    steps = records.select(recs, "step")
    inputs = [r.input_ff for r in steps]
    outputs = [r.vout_mv for r in steps]
    gain, intercept = extract.fit_line(inputs, outputs)
    nl, _ = extract.nonlinearity_pct(inputs, outputs)

    tests = records.select(recs, "test")
    positive = [r.vout_mv for r in tests if r.input_ff > 0]
    negative = [r.vout_mv for r in tests if r.input_ff < 0]
    if not positive or not negative:
        raise records.RecordError("test conversions need both signs")

    startup = records.select(recs, "startup")
    if len(startup) < 3:
        raise records.RecordError("fewer than three start-up conversions")
    settled = [r.vout_mv for r in steps if r.input_ff == startup[2].input_ff]
    if not settled:
        raise records.RecordError(f"no settled step at the start-up input {startup[2].input_ff:g} fF")

    test_mv = extract.test_charge_mv(positive[-1], negative[-1])
    figures = {
        "gain_mv_ff": gain,
        "nl_pct": nl,
        "test_mv": test_mv,
        "offset_ff": extract.offset_ff(intercept, gain),
        "startup_err_pct": extract.startup_error_pct(startup[2].vout_mv, settled[-1]),
        "selftest_ratio": test_mv / gain,
    }
    if readings is not None:
        figures["startup_cm_step_mv"] = common_mode_of(recs, readings)[startup[2].index].step_mv
    return figures


def offset_mc_figures(recs):
    zero = records.select(recs, "zero")[-1]
    # the zero-input conversion is the gain's other point
    points = [(r.input_ff, r.vout_mv) for r in records.select(recs, "step")] + [(0.0, zero.vout_mv)]
    gain, _ = extract.fit_line([x for x, _ in points], [v for _, v in points])
    return {"offset_ff": extract.offset_ff(zero.vout_mv, gain), "gain_mv_ff": gain}


def ccm_figures(recs, readings):
    by_index = common_mode_of(recs, readings)
    zero = records.select(recs, "zero")[-1]
    step = records.select(recs, "step")[-1]
    pad_zero = records.select(recs, "pad_zero")[-1]

    # only the conversions after the equal-pad run's settling count
    settled = [by_index[r.index] for r in recs if r.kind in ("zero", "step")]

    gain, _ = extract.fit_line([0.0, step.input_ff], [zero.vout_mv, step.vout_mv])
    equal = extract.offset_ff(zero.vout_mv, gain)
    unequal = extract.offset_ff(pad_zero.vout_mv, gain)
    return {
        "sense_cm_step_mv": largest_step(settled),
        "pad_offset_ff": unequal - equal,
        "ccm_gain_mv_ff": gain,
        "pad_cm_step_mv": by_index[pad_zero.index].step_mv,
    }


# bus B against bus A at the phase ports: (delay in ps, slew ratio)
BUS_CONDITIONS = [(delay, ratio) for delay in (-30, 0, 30) for ratio in (0.5, 1, 2)]


def offset_spread_offsets(recs):
    """Bus condition, input-referred offset in fF and gain for each bus conversion of the record."""
    bus = records.select(recs, "bus")
    conditions = []
    for record in bus:
        number = int(record.input_ff)
        if number != record.input_ff or not 0 <= number < len(BUS_CONDITIONS):
            raise records.RecordError(f"bus condition {record.input_ff:g} is not one of the nine")
        conditions.append(BUS_CONDITIONS[number])
    if len(set(conditions)) != len(BUS_CONDITIONS):
        raise records.RecordError("the bus conversions do not cover the nine conditions once each")

    # the conversion on matched buses is the gain's zero-input point
    nominal = [r for r, condition in zip(bus, conditions) if condition == (0, 1)]
    points = [(r.input_ff, r.vout_mv) for r in records.select(recs, "step")]
    points += [(0.0, r.vout_mv) for r in nominal]
    gain, _ = extract.fit_line([x for x, _ in points], [v for _, v in points])
    return conditions, [extract.offset_ff(record.vout_mv, gain) for record in bus], gain


def offset_spread_figures(recs):
    conditions, offsets, gain = offset_spread_offsets(recs)
    width, high, low = extract.spread(conditions, offsets)
    return {
        "spread_ff": width,
        "spread_high_delay_ps": high[0],
        "spread_high_slew": high[1],
        "spread_low_delay_ps": low[0],
        "spread_low_slew": low[1],
        "spread_gain_mv_ff": gain,
    }


def bus_reach_figures(reach):
    """Reach figures and, for each condition, the range of delay and slew ratio over the phases."""
    figures = {"bus_delay_ps": reach["delay_ps"],
               "bus_slew_lo": reach["slew_low"],
               "bus_slew_hi": reach["slew_high"]}
    for condition in range(len(BUS_CONDITIONS)):
        rows = [row for row in reach["edges"] if row["condition"] == condition]
        delays = [row["delay_ps"] for row in rows]
        ratios = [row["slew_ratio"] for row in rows]
        figures.update({f"bus_c{condition}_delay_min_ps": min(delays),
                        f"bus_c{condition}_delay_max_ps": max(delays),
                        f"bus_c{condition}_slew_min": min(ratios),
                        f"bus_c{condition}_slew_max": max(ratios)})
    return figures


BENCHES = {
    "system": lambda text: system_figures(records.parse(text, "system"),
                                          records.parse_valid(text, "system"),
                                          records.parse_cm(text, "system")),
    "ccm": lambda text: ccm_figures(records.parse(text, "ccm"), records.parse_cm(text, "ccm")),
    "offset_mc": lambda text: offset_mc_figures(records.parse(text, "offset_mc")),
    "offset_spread": lambda text: offset_spread_figures(records.parse(text, "offset_spread")),
}


def write_json(path, figures):
    temporary = f"{path}.partial"
    with open(temporary, "w", encoding="utf-8") as handle:
        json.dump(figures, handle, indent=1, sort_keys=True)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daric.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("log", nargs="?")
    parser.add_argument("--json")
    args = parser.parse_args(argv)

    log = args.log
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no LOG given and SIGNOFF_DIR is not set")
        log = os.path.join(folder, "run.log")
    try:
        figures = BENCHES[args.bench](records.read_text(log))
    except (OSError, records.RecordError, extract.ExtractError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.json:
        write_json(args.json, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
