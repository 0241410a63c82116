"""Noise per sample from the .noise spectra of the two frozen states.

    python3 -m daric.noise [FOLDER]

FOLDER (default $SIGNOFF_DIR) holds noise_phi1.txt and noise_phi2.txt, written by ngspice's
wrdata as frequency and output noise density in V/sqrt(Hz), and run.log, where the deck printed
c_s_pf (the capacitance of one sense node) and gain_mv_ff (the Phi2 transfer).

ngspice has no periodic noise analysis, so this is an estimate. The Phi1 spectrum is the
differential noise across the two sense nodes while the OTA is in unity gain. It is sampled when
the T switch opens and the held charge, C_S times the voltage, reaches the output in Phi2, so it
is referred to the input through C_S and VREF. The Phi2 spectrum is the differential output
noise, referred through the gain. Both are weighted by 2 sin^2(pi f T), the correlated double
sampling transfer of two samples T apart normalised so that white noise keeps its one-sample
variance while the stored low-frequency part cancels.
"""

import math
import os
import re
import sys

VREF_V = 0.9
SAMPLE_SPACING_S = 5e-6


class NoiseError(ValueError):
    pass


def read_spectrum(path):
    frequencies, densities = [], []
    with open(path, encoding="utf-8") as handle:
        for line_number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise NoiseError(f"{path}:{line_number}: expected frequency and density")
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except ValueError:
                raise NoiseError(f"{path}:{line_number}: not a number") from None
            if not (math.isfinite(frequency) and math.isfinite(density)) or density < 0:
                raise NoiseError(f"{path}:{line_number}: bad value")
            if frequencies and frequency <= frequencies[-1]:
                raise NoiseError(f"{path}:{line_number}: frequencies must rise")
            frequencies.append(frequency)
            densities.append(density)
    if len(frequencies) < 10:
        raise NoiseError(f"{path}: too few points ({len(frequencies)})")
    return frequencies, densities


def cds_weight(frequency, spacing=SAMPLE_SPACING_S):
    return 2.0 * math.sin(math.pi * frequency * spacing) ** 2


def sampled_rms(frequencies, densities, spacing=SAMPLE_SPACING_S):
    """RMS of one CDS sample: the square root of the weighted integral of the density squared.

    The weight oscillates far faster than the log grid resolves above 1/spacing, so there its
    mean of 1 is used."""
    total = 0.0
    corner = 1.0 / spacing
    for index in range(1, len(frequencies)):
        f0, f1 = frequencies[index - 1], frequencies[index]
        w0 = cds_weight(f0, spacing) if f0 < corner else 1.0
        w1 = cds_weight(f1, spacing) if f1 < corner else 1.0
        total += 0.5 * (densities[index - 1] ** 2 * w0 + densities[index] ** 2 * w1) * (f1 - f0)
    return math.sqrt(total)


def printed_value(log_text, name):
    matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log_text, flags=re.MULTILINE)
    if not matches:
        raise NoiseError(f"run.log does not print {name}")
    try:
        value = float(matches[-1])
    except ValueError:
        raise NoiseError(f"run.log prints {name} = {matches[-1]}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} = {value} is not a positive number")
    return value


def noise_figures(folder):
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
        log_text = handle.read()
    c_s_pf = printed_value(log_text, "c_s_pf")
    gain_mv_ff = printed_value(log_text, "gain_mv_ff")

    phi1_v = sampled_rms(*read_spectrum(os.path.join(folder, "noise_phi1.txt")))
    phi2_v = sampled_rms(*read_spectrum(os.path.join(folder, "noise_phi2.txt")))

    phi1_ff = phi1_v * c_s_pf * 1e3 / VREF_V
    phi2_ff = phi2_v * 1e3 / gain_mv_ff
    return {
        "noise_ff": math.hypot(phi1_ff, phi2_ff),
        "noise_phi1_ff": phi1_ff,
        "noise_phi2_ff": phi2_ff,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: noise: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = noise_figures(folder)
    except (OSError, NoiseError) as error:
        print(f"error: noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
