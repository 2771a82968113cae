# ==================================================================
# chip.py  Figures of the chip bench from its waveforms
# ==================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from .levels import WaveError, analyse, crossings, figure_lines, harmonic_rejection

# sample pairs that the sequence holds at one level (steps 3-4, 11-12)
EQUAL_STEPS = ((3, 4), (11, 12))


def read_columns(path, vectors):
    """Values of an ngspice wrdata file of the given number of vectors, with one time axis."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * vectors or data.shape[0] < 2:
        raise WaveError(f"{path}: {data.shape[1]} columns, {2 * vectors} expected")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: values not finite or time not monotonic")
    for column in range(2, 2 * vectors, 2):
        if not np.allclose(data[:, column], time, rtol=0, atol=1e-15):
            raise WaveError(f"{path}: time columns disagree")
    return time, [data[:, 2 * index + 1] for index in range(vectors)]


def release_time(time, pd):
    falls, _ = crossings(time, pd, rising=False)
    if falls.size == 0:
        raise WaveError("pd is never released")
    return falls[0]


def rest_error(time, outp, outn, vcm, ready):
    """Worst distance of either output from vcm until ready rises."""
    rises, _ = crossings(time, ready, rising=True)
    if rises.size == 0:
        raise WaveError("ready never rises")
    window = time <= rises[0]
    return max(np.max(np.abs(outp[window] - vcm[window])), np.max(np.abs(outn[window] - vcm[window])))


def flat_error(time, signal, result):
    """Worst excursion between two samples that the sequence holds equal, in % of FS."""
    worst = 0.0
    for first, second in EQUAL_STEPS:
        window = (time >= result.times[first]) & (time <= result.times[second])
        level = 0.5 * (result.levels[first] + result.levels[second])
        worst = max(worst, np.max(np.abs(signal[window] - level)))
    return 100.0 * worst / result.amplitude


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysine.chip",
                                     description="Figures of a chip bench run folder.")
    parser.add_argument("folder")
    parser.add_argument("--limit", type=float, required=True,
                        help="level error that the first period must meet (%% of FS)")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)

    try:
        result = analyse(folder / "wave.txt")
        time, (outp, outn, vcm, ready, pd) = read_columns(folder / "rest.txt", 5)
        wave_time, (signal, _, _) = read_columns(folder / "wave.txt", 3)
        release = release_time(time, pd)
        rest = rest_error(time, outp, outn, vcm, ready)
        flat = flat_error(wave_time, signal, result)
        rejection, order = harmonic_rejection(result.levels)
    except WaveError as error:
        print(f"chip: {error}", file=sys.stderr)
        return 1

    print("\n".join(figure_lines(result, release=release, limit=options.limit)))
    print(f"rest_error_mv = {1e3 * rest:.4f}")
    print(f"flat_error_pct = {flat:.4f}")
    print(f"harmonic_rejection_db = {rejection:.3f}")
    print(f"worst_harmonic = {order}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
