"""Offset, gain, nonlinearity and bus reach extractors.

Inputs are in fF and outputs in mV. Full scale is 450 mV (15 fF at 30 mV/fF).
"""

FULL_SCALE_MV = 450.0

# the edge of each phase that sets the stored charge: the releasing edges of phase 1 and the
# closing edge of phase 2
BUS_EDGES = {"ph1n2": "fall", "ph1n": "fall", "ph1": "fall", "ph2": "rise"}


class ExtractError(ValueError):
    """Data that cannot give the figure asked for."""


def fit_line(inputs_ff, outputs_mv):
    """Least-squares line through the points: (gain in mV/fF, intercept in mV)."""
    if len(inputs_ff) != len(outputs_mv):
        raise ExtractError("inputs and outputs differ in length")
    count = len(inputs_ff)
    if count < 2:
        raise ExtractError("a line needs at least two points")
    mean_x = sum(inputs_ff) / count
    mean_y = sum(outputs_mv) / count
    sxx = sum((x - mean_x) ** 2 for x in inputs_ff)
    if sxx == 0:
        raise ExtractError("all inputs are equal, so no gain can be fitted")
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs_ff, outputs_mv))
    gain = sxy / sxx
    return gain, mean_y - gain * mean_x


def nonlinearity_pct(inputs_ff, outputs_mv, full_scale_mv=FULL_SCALE_MV):
    """Largest deviation from the fitted line, in % of full scale, and the input where it lies."""
    gain, intercept = fit_line(inputs_ff, outputs_mv)
    worst_input = None
    worst = -1.0
    for x, y in zip(inputs_ff, outputs_mv):
        deviation = abs(y - (gain * x + intercept))
        if deviation > worst:
            worst, worst_input = deviation, x
    return 100.0 * worst / full_scale_mv, worst_input


def offset_ff(vout_zero_mv, gain_mv_ff):
    """Input-referred offset: the output at zero input over the gain."""
    if gain_mv_ff <= 0:
        raise ExtractError(f"gain {gain_mv_ff:g} mV/fF is not positive (swapped outputs?)")
    return vout_zero_mv / gain_mv_ff


def test_charge_mv(vout_positive_mv, vout_negative_mv):
    """Output for the 1 fF test charge, from conversions at +1 fF and -1 fF."""
    return (vout_positive_mv - vout_negative_mv) / 2.0


def startup_error_pct(vout_early_mv, vout_settled_mv, full_scale_mv=FULL_SCALE_MV):
    return 100.0 * abs(vout_early_mv - vout_settled_mv) / full_scale_mv


def spread(conditions, offsets_ff):
    """Spread of the offsets over the bus conditions: (max - min, condition of max, condition of min)."""
    if len(conditions) != len(offsets_ff):
        raise ExtractError("conditions and offsets differ in length")
    if len(offsets_ff) < 2:
        raise ExtractError("a spread needs at least two conditions")
    high = max(range(len(offsets_ff)), key=lambda i: offsets_ff[i])
    low = min(range(len(offsets_ff)), key=lambda i: offsets_ff[i])
    return offsets_ff[high] - offsets_ff[low], conditions[high], conditions[low]


def bus_reach(edges, conditions):
    """Bus B against bus A at the phase ports, for every condition and phase.

    CONDITIONS lists the (delay in ps, slew ratio) targets by condition number. The delay is
    bus B's crossing less bus A's, the slew ratio bus B's transition over bus A's. Returns
    the per-edge rows and the least mismatch reached: the smallest delay magnitude of the
    signed conditions (taken in the target's sign, so a wrong sign reads negative), the
    largest ratio of the conditions below 1 and the smallest of those above 1.
    """
    found = {}
    for edge in edges:
        if edge.phase not in BUS_EDGES:
            raise ExtractError(f"unknown phase '{edge.phase}'")
        if edge.edge != BUS_EDGES[edge.phase]:
            raise ExtractError(f"{edge.phase} measured on its {edge.edge} edge, "
                               f"not its {BUS_EDGES[edge.phase]} edge")
        if edge.bus not in ("a", "b"):
            raise ExtractError(f"unknown bus '{edge.bus}'")
        if not 0 <= edge.condition < len(conditions):
            raise ExtractError(f"bus condition {edge.condition} is not one of {len(conditions)}")
        if edge.transition_ps <= 0:
            raise ExtractError(f"transition of {edge.phase}{edge.bus} in condition "
                               f"{edge.condition} is not positive")
        key = (edge.condition, edge.phase, edge.bus)
        if key in found:
            raise ExtractError(f"edge {edge.phase}{edge.bus} of condition {edge.condition} given twice")
        found[key] = edge

    rows = []
    for condition, (delay_target, slew_target) in enumerate(conditions):
        for phase in BUS_EDGES:
            try:
                a, b = found[(condition, phase, "a")], found[(condition, phase, "b")]
            except KeyError:
                raise ExtractError(f"condition {condition} has no {phase} edge on both buses") from None
            rows.append({"condition": condition, "phase": phase,
                         "delay_target_ps": delay_target, "slew_target": slew_target,
                         "delay_ps": b.time_ps - a.time_ps,
                         "slew_ratio": b.transition_ps / a.transition_ps})

    signed = [row for row in rows if row["delay_target_ps"] != 0]
    slow = [row for row in rows if row["slew_target"] > 1]
    fast = [row for row in rows if row["slew_target"] < 1]
    if not signed or not slow or not fast:
        raise ExtractError("the conditions need both delay signs and both slew directions")
    delay = min(signed, key=lambda row: row["delay_ps"] * (1 if row["delay_target_ps"] > 0 else -1))
    slew_low = max(fast, key=lambda row: row["slew_ratio"])
    slew_high = min(slow, key=lambda row: row["slew_ratio"])
    return {
        "edges": rows,
        "delay_ps": delay["delay_ps"] * (1 if delay["delay_target_ps"] > 0 else -1),
        "delay_worst": delay,
        "slew_low": slew_low["slew_ratio"],
        "slew_low_worst": slew_low,
        "slew_high": slew_high["slew_ratio"],
        "slew_high_worst": slew_high,
    }
