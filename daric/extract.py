"""Offset, gain and nonlinearity extractors.

Inputs are in fF and outputs in mV. Full scale is 450 mV (15 fF at 30 mV/fF).
"""

FULL_SCALE_MV = 450.0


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
