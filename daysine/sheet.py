# ==================================================================
# sheet.py  Datasheet plots from the model bench runs
# ==================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .levels import STEPS  # noqa: E402

CORNERS = ("tt", "slow", "fast")
PERIOD_HZ = 62.5e3


class SheetError(RuntimeError):
    pass


def held_lines(levels, highest=40):
    """Line spectrum of a staircase that holds each of its levels for one step, dB against the fundamental.

    Harmonic h carries the level DFT at h modulo the step count, shaped by
    the hold's sinc(h / steps).
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (STEPS,) or not np.all(np.isfinite(levels)):
        raise SheetError(f"{STEPS} finite levels are needed")
    spectrum = np.fft.fft(levels - levels.mean()) / STEPS
    orders = np.arange(1, highest + 1)
    lines = np.abs(spectrum[orders % STEPS]) * np.abs(np.sinc(orders / STEPS))
    if lines[0] == 0:
        raise SheetError("levels have no fundamental")
    return orders, 20 * np.log10(np.maximum(lines / lines[0], 1e-12))


def read_runs(folder):
    runs = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "model.json"
        try:
            runs[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise SheetError(f"cannot read {path}: {error}") from None
    return runs


def spectrum_plot(run, png):
    orders, lines = held_lines(run["output_levels"])
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.vlines(orders * PERIOD_HZ / 1e3, -140, lines, lw=1.5)
    axis.plot(orders * PERIOD_HZ / 1e3, lines, "o", ms=3)
    for order in (15, 17):
        axis.annotate(f"{order}th image {lines[order - 1]:.1f} dBc",
                      (order * PERIOD_HZ / 1e3, lines[order - 1]), textcoords="offset points",
                      xytext=(6 if order == 17 else -120, 6), fontsize=8)
    axis.axhline(-50, color="red", lw=0.8, ls="--")
    axis.text(80, -48, "harmonics 2 to 7 limit, -50 dBc", color="red", fontsize=8)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB below the fundamental")
    axis.set_title(f"Model output spectrum at {run['corner']}, code 7, held levels")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def errors_plot(runs, png):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    steps = np.arange(STEPS)
    for (corner, run), color in zip(runs.items(), ("C0", "C1", "C2")):
        axis.plot(steps, run["model_errors_pct"], "-", color=color, lw=1, label=f"{corner} model")
        axis.plot(steps, run["extracted_errors_pct"], "o", color=color, ms=4, label=f"{corner} extracted")
    axis.set_xlabel("step")
    axis.set_ylabel("level error (% of FS)")
    axis.set_xticks(steps)
    axis.set_title("Stage-1 level errors, model against the extracted stage")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysine.sheet",
                                     description="Datasheet plots from the model bench's run folders.")
    parser.add_argument("runs", help="folder with one run folder a corner (tt, slow, fast)")
    parser.add_argument("out", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    try:
        runs = read_runs(options.runs)
        spectrum_plot(runs["tt"], Path(options.out) / "model_spectrum.png")
        errors_plot(runs, Path(options.out) / "level_errors.png")
    except (SheetError, KeyError) as error:
        print(f"sheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
