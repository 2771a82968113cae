# ==================================================================
# levels.py  Staircase level finder and sine-fit level error
# ==================================================================

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

STEPS = 16
GUARD = 2e-9
PHASE_LIMIT = math.pi / STEPS
SWING_RATIO = 0.5


class WaveError(Exception):
    pass


@dataclass
class Levels:
    times: np.ndarray
    levels: np.ndarray
    fitted: np.ndarray
    errors_pct: np.ndarray
    worst_pct: float
    worst_level: int
    amplitude: float
    offset: float
    phase: float
    marker_time: float


# ------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------

def read_wave(path):
    """Time, signal, strobe and marker from an ngspice wrdata file of three vectors.

    Lines starting with '#' are comments. Every other line must hold six numbers.
    """
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not a text file") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != 6:
            raise WaveError(f"{path}:{number}: {len(fields)} columns, expected 6 "
                            "(time and value of signal, strobe and marker)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: non-numeric field in '{stripped[:60]}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < 2:
        raise WaveError(f"{path}: only {len(rows)} data rows")
    data = np.array(rows)
    time = data[:, 0]

    span = time[-1] - time[0]
    tolerance = 1e-9 * max(abs(time[0]), abs(time[-1]), 1e-12)
    for column in (2, 4):
        mismatch = np.nonzero(np.abs(data[:, column] - time) > tolerance)[0]
        if mismatch.size:
            raise WaveError(f"{path}: time columns disagree at data row {mismatch[0] + 1}")
    # Equal neighbours are kept, because wrdata prints nine digits and two
    # close time points can print alike.
    backward = np.nonzero(np.diff(time) < 0)[0]
    if backward.size:
        raise WaveError(f"{path}: time runs backwards at data row {backward[0] + 2}")
    if span <= 0:
        raise WaveError(f"{path}: time does not advance")

    return time, data[:, 1], data[:, 3], data[:, 5]


# ------------------------------------------------------------------
# Edges and fit
# ------------------------------------------------------------------

def crossings(time, values, rising):
    """Interpolated times where a logic waveform crosses half its swing."""
    low, high = values.min(), values.max()
    if high - low <= 0:
        return np.array([]), low
    middle = 0.5 * (low + high)
    above = values > middle
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (middle - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index]), middle


def fit_sine(levels):
    """Three-parameter least-squares sine at one cycle per STEPS levels."""
    angle = (np.arange(STEPS) + 0.5) * math.pi / (STEPS / 2)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(STEPS)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, levels, rcond=None)
    amplitude = math.hypot(sine, cosine)
    phase = math.atan2(cosine, sine)
    return amplitude, phase, offset, basis @ np.array([sine, cosine, offset])


def find_levels(time, signal, strobe, marker, guard=GUARD):
    if guard < 0:
        raise WaveError("guard time must not be negative")

    marks, _ = crossings(time, marker, rising=True)
    if marks.size == 0:
        raise WaveError("marker has no rising edge")
    start = marks[0]

    falls, middle = crossings(time, strobe, rising=False)
    falls = falls[falls > start]
    if falls.size < STEPS:
        raise WaveError(f"only {falls.size} strobe falling edges after the marker, "
                        f"{STEPS} needed")
    falls = falls[:STEPS]

    times = falls - guard
    if times[0] < time[0]:
        raise WaveError("first sample falls before the start of the file")
    if np.any(np.interp(times, time, strobe) <= middle):
        raise WaveError("strobe is not high at a sample point (guard longer than the strobe)")
    levels = np.interp(times, time, signal)

    amplitude, phase, offset, fitted = fit_sine(levels)
    window = (time >= start) & (time <= times[-1])
    swing = np.max(np.abs(signal[window] - offset))
    spread = np.max(np.abs(levels - offset))
    if amplitude == 0 or swing == 0:
        raise WaveError("signal is flat over the period")
    if spread < SWING_RATIO * swing:
        raise WaveError(f"levels reach only {spread:.4g} V from the offset while the signal "
                        f"swings {swing:.4g} V: the signal is not held while the strobe is "
                        "high (clock phases swapped?)")
    if amplitude < SWING_RATIO * spread:
        raise WaveError(f"levels do not follow one sine period (fitted amplitude {amplitude:.4g} V "
                        f"against levels up to {spread:.4g} V): step order or polarity is wrong")
    if abs(phase) > PHASE_LIMIT:
        raise WaveError(f"fitted phase {math.degrees(phase):.1f} deg is more than half a step "
                        "from 0: step order or polarity is wrong")
    expected = np.sign(np.sin((np.arange(STEPS) + 0.5) * math.pi / (STEPS / 2)))
    wrong = np.nonzero(np.sign(levels - offset) != expected)[0]
    if wrong.size:
        raise WaveError(f"levels {', '.join(str(k) for k in wrong)} have the wrong sign: "
                        "step order or polarity is wrong")

    errors = 100.0 * (levels - fitted) / amplitude
    worst = int(np.argmax(np.abs(errors)))
    return Levels(times, levels, fitted, errors, float(abs(errors[worst])), worst,
                  amplitude, float(offset), phase, float(start))


def harmonic_rejection(levels, first=2, last=7):
    """Worst distance of harmonics first..last below the fundamental (dB) in a DFT of one period of levels.

    Returns the rejection and the harmonic that sets it.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (STEPS,) or not np.all(np.isfinite(levels)):
        raise WaveError(f"{STEPS} finite levels are needed for the harmonics")
    if not 1 < first <= last < STEPS // 2 + 1:
        raise WaveError(f"harmonics {first} to {last} do not fit a {STEPS}-point period")
    spectrum = np.abs(np.fft.rfft(levels))
    if spectrum[1] == 0:
        raise WaveError("levels have no fundamental")
    orders = np.arange(first, last + 1)
    # an exact zero stands for a harmonic far under any limit
    ratio = np.maximum(spectrum[orders] / spectrum[1], 1e-12)
    worst = int(np.argmax(ratio))
    return float(-20.0 * np.log10(ratio[worst])), int(orders[worst])


def analyse(path, guard=GUARD):
    return find_levels(*read_wave(path), guard=guard)


def figure_lines(result, name="level_error_pct", release=None, limit=None):
    """The figures as 'name = value' lines; wake_us only where the period meets the limit."""
    lines = [f"{name} = {result.worst_pct:.4f}",
             f"amplitude_vpk = {result.amplitude:.6f}",
             f"offset_mv = {1e3 * result.offset:.4f}",
             f"phase_deg = {round(math.degrees(result.phase), 4) + 0.0:.4f}"]
    if limit is not None:
        if result.worst_pct <= limit:
            lines.append(f"wake_us = {1e6 * (result.times[-1] - release):.4f}")
        else:
            lines.append(f"first period misses the limit: level {result.worst_level} is "
                         f"{result.errors_pct[result.worst_level]:+.4f} % of FS against {limit} %")
    return lines


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m daysine.levels",
        description="Find the 16 staircase levels in an ngspice wrdata file "
                    "(signal, strobe, marker) and their error against the best-fit sine.")
    parser.add_argument("wave")
    parser.add_argument("--name", default="level_error_pct", help="name of the worst-error figure")
    parser.add_argument("--guard", type=float, default=GUARD,
                        help="sample this long before each strobe falling edge (s)")
    parser.add_argument("--release", type=float, help="power-down release time (s)")
    parser.add_argument("--limit", type=float, help="level error limit for wake_us (%% of FS)")
    options = parser.parse_args(arguments)
    if (options.release is None) != (options.limit is None):
        parser.error("--release and --limit go together")

    try:
        result = analyse(options.wave, options.guard)
    except WaveError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1

    print("\n".join(figure_lines(result, options.name, options.release, options.limit)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
