"""Datasheet plots from recorded runs.

    python doc/plots.py [RUNS]

RUNS (default build/datasheet) holds one signoff sim output folder a bench and corner, named
BENCH_CORNER, as `make datasheet-runs` leaves them. The offset plot reads the spread
comparison's runs in build/spread_compare, and the transfer plot the model's linearity
records in doc/data (model_linearity.csv). Every PNG is written to doc/.
"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daric import extract, noise, post, records  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
SIZE = (6.4, 4.2)
DPI = 100


def run_folder(runs, bench, corner):
    folder = runs / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing")
    return folder


def log_text(folder):
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise FileNotFoundError(f"{folder} has no log")
    return "\n".join(path.read_text(encoding="utf-8", errors="replace") for path in logs)


def model_deviation(corner):
    """Model deviation from its fitted line over +-15 fF, in % of full scale, or None."""
    path = ROOT / "doc" / "data" / "model_linearity.csv"
    if not path.exists():
        return None
    rows = [line for line in path.read_text(encoding="utf-8").splitlines() if not line.startswith("#")]
    table = list(csv.DictReader(rows))
    column = f"{corner}_deviation_mv"
    return ([float(row["input_ff"]) for row in table],
            [100 * float(row[column]) / extract.FULL_SCALE_MV for row in table])


def transfer(runs):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 5.6), sharex=True)
    for corner in CORNERS:
        steps = records.select(records.parse(log_text(run_folder(runs, "system", corner)), "system"), "step")
        inputs = [r.input_ff for r in steps]
        outputs = [r.vout_mv for r in steps]
        gain, intercept = extract.fit_line(inputs, outputs)
        residual = [100 * (v - (gain * x + intercept)) / extract.FULL_SCALE_MV for x, v in zip(inputs, outputs)]
        colour = COLOURS[corner]
        top.plot(inputs, outputs, "o", color=colour, label=f"{corner}, {gain:.2f} mV/fF")
        top.plot(inputs, [gain * x + intercept for x in inputs], "-", color=colour, linewidth=0.6)
        bottom.plot(inputs, residual, "o-", color=colour, label=f"{corner}, extracted core")

        model = model_deviation(corner)
        if model:
            bottom.plot(model[0], model[1], ":", color=colour, linewidth=1.0)

    top.set_ylabel("outp - outn (mV)")
    top.legend(fontsize=7)
    top.grid(True, linewidth=0.3)
    bottom.set_xlabel("dC (fF)")
    bottom.set_ylabel("deviation (% of 450 mV)")
    bottom.grid(True, linewidth=0.3)
    bottom.set_title("points: transistors with the extracted core; dotted: model", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plot_transfer.png", dpi=DPI)
    plt.close(figure)


def spread_offsets(log):
    conditions, offsets, _ = post.offset_spread_offsets(records.parse(log, "offset_spread"))
    return [offsets[conditions.index(condition)] for condition in post.BUS_CONDITIONS]


def offset(compare):
    cases = (("phi1n_tap", "Phi1n drivers on the Phi1 tap", 1.0, "fF"),
             ("nested", "nested release, as designed", 1e3, "aF"))
    figure, panels = plt.subplots(2, 1, figsize=(SIZE[0], 5.6), sharex=True)
    labels = [f"{d:+d} ps\n{r:g}x" for d, r in post.BUS_CONDITIONS]
    for axes, (name, label, scale, unit) in zip(panels, cases):
        log = compare / f"{name}.out" / "spec" / "offset_spread" / "tt" / "offset_spread.log"
        offsets = spread_offsets(log.read_text(encoding="utf-8", errors="replace"))
        base = sum(offsets) / len(offsets)
        axes.bar(range(len(offsets)), [scale * (o - base) for o in offsets], 0.6)
        axes.set_title(f"{label}: spread {max(offsets) - min(offsets):.3g} fF", fontsize=9)
        axes.set_ylabel(f"offset about its mean ({unit})")
        axes.axhline(0, color="black", linewidth=0.5)
        axes.grid(True, axis="y", linewidth=0.3)
    panels[-1].set_xticks(range(len(labels)))
    panels[-1].set_xticklabels(labels, fontsize=7)
    panels[-1].set_xlabel("bus B against bus A: delay and slew ratio")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plot_offset.png", dpi=DPI)
    plt.close(figure)


def noise_density(runs):
    folder = run_folder(runs, "noise", "tt")
    text = log_text(folder)
    c_s_pf = noise.printed_value(text, "c_s_pf")
    gain_mv_ff = noise.printed_value(text, "gain_mv_ff")
    figure, axes = plt.subplots(figsize=SIZE)
    terms = (("noise_phi1.txt", c_s_pf * 1e3 / noise.VREF_V, "Phi1, through C_S"),
             ("noise_phi2.txt", 1e3 / gain_mv_ff, "Phi2, through the gain"))
    for name, scale, label in terms:
        frequencies, densities = noise.read_spectrum(folder / name)
        referred = [d * scale for d in densities]
        weighted = [r * math.sqrt(noise.cds_weight(f)) if f < 1 / noise.SAMPLE_SPACING_S else r
                    for f, r in zip(frequencies, referred)]
        line, = axes.loglog(frequencies, referred, linewidth=0.8, label=f"{label}")
        axes.loglog(frequencies, weighted, color=line.get_color(), linestyle=":", linewidth=1.0,
                    label=f"{label}, CDS weighted")
    axes.set_xlim(1, 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (fF/sqrt(Hz))")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plot_noise.png", dpi=DPI)
    plt.close(figure)


def loop_gain(runs):
    loops = (("Phi1, differential", "-"), ("Phi2, differential", "-"),
             ("Phi1, common mode", "--"), ("Phi2, common mode", "--"),
             ("Phi2, common-mode charge", ":"))
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 5.6), sharex=True)
    folder = run_folder(runs, "stability", "tt")
    rows = [[float(v) for v in line.split()] for line in (folder / "loop_gain.txt").read_text().splitlines()
            if line.strip()]
    frequencies = [row[0] for row in rows]
    for n, (label, style) in enumerate(loops):
        gain = [complex(row[3 * n + 1], row[3 * n + 2]) for row in rows]
        phases = [math.degrees(math.atan2(g.imag, g.real)) for g in gain]
        unwrapped = [phases[0]]
        for p in phases[1:]:
            unwrapped.append(p - 360 * round((p - unwrapped[-1]) / 360))
        offset = 360 * math.floor((unwrapped[0] + 180) / 360)
        magnitude.semilogx(frequencies, [20 * math.log10(abs(g)) for g in gain], style, label=label)
        phase.semilogx(frequencies, [p - offset for p in unwrapped], style, label=label)
    magnitude.axhline(0, color="black", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 100)
    magnitude.legend(fontsize=7)
    magnitude.grid(True, which="both", linewidth=0.2)
    phase.axhline(-180, color="black", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plot_loop_gain.png", dpi=DPI)
    plt.close(figure)


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "datasheet"
    transfer(runs)
    offset(ROOT / "build" / "spread_compare")
    noise_density(runs)
    loop_gain(runs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
