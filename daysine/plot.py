# ==================================================================
# plot.py  Output waveform plot of a chip bench run
# ==================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .chip import read_columns  # noqa: E402
from .levels import WaveError, analyse  # noqa: E402


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysine.plot",
                                     description="PNG of the macro output from a chip bench run folder.")
    parser.add_argument("folder")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)

    try:
        result = analyse(folder / "wave.txt")
        time, (signal, _, ready) = read_columns(folder / "wave.txt", 3)
    except WaveError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(1e6 * time, signal, lw=0.8, label="outp - outn")
    top.plot(1e6 * result.times, result.levels, "o", ms=3, label="settled levels")
    top.plot(1e6 * result.times, result.fitted, "--", lw=0.8, label="best-fit sine")
    top.set_ylabel("V")
    top.legend(loc="lower left", fontsize=8)
    top.grid(alpha=0.3)
    top.set_title(options.title or f"worst level error {result.worst_pct:.3f} % of FS, "
                  f"{result.amplitude:.4f} V peak")
    bottom.plot(1e6 * time, ready, lw=0.8, color="gray")
    bottom.set_ylabel("ready (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
