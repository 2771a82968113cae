#!/usr/bin/env python3
# ==================================================================
# make_staircases.py  Synthetic stage-1 waveforms for the level finder
# ==================================================================

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

PERIOD = 1e-6
VDDA = 1.8
VDDD = 1.8
EDGE = 1e-9
STROBE = 490e-9
AMPLITUDE = 0.690
OFFSET = 0.004
MARKER_CYCLE = 3
CYCLES = 21

# Clock phase edges in a cycle
P1_RISE = 3e-9
P2_RISE = 503e-9
P2_FALL = P2_RISE + STROBE

# Settling of the stage output
DELAY = 2e-9
TAU_AMPLIFY = 14e-9
TAU_RESET = 9e-9
KICK = -0.006
TAU_KICK = 4e-9

STEPS = 16
ANGLE = (np.arange(STEPS) + 0.5) * math.pi / 8


# ------------------------------------------------------------------
# Level sets
# ------------------------------------------------------------------

def residual(errors):
    """Level errors in % of FS that the three-parameter fit leaves unchanged.

    The given levels keep their values, and the others take the smallest
    correction that makes the vector orthogonal to sine, cosine and offset.
    """
    basis = np.column_stack([np.sin(ANGLE), np.cos(ANGLE), np.ones(STEPS)])
    vector = np.zeros(STEPS)
    for level, value in errors.items():
        vector[level] = value
    free = basis.copy()
    free[list(errors)] = 0.0
    weights = np.linalg.solve(free.T @ free, -basis.T @ vector)
    vector += free @ weights
    assert np.allclose(basis.T @ vector, 0.0, atol=1e-12)
    others = np.delete(vector, list(errors))
    assert np.max(np.abs(others)) < min(abs(value) for value in errors.values())
    return vector


def ideal():
    return AMPLITUDE * np.sin(ANGLE)


def with_errors(errors):
    return ideal() + AMPLITUDE * residual(errors) / 100.0


def doubled(level):
    levels = ideal()
    levels[level] = levels[level - 1]
    return levels


def half_reversed():
    levels = ideal()
    levels[STEPS // 2:] *= -1.0
    return levels


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

def edge_times():
    edges = []
    for cycle in range(CYCLES):
        start = cycle * PERIOD
        edges += [start + P1_RISE, start + P1_RISE + STROBE, start + P2_RISE, start + P2_FALL]
    edges.append(MARKER_CYCLE * PERIOD + 100e-9)
    return edges


def time_grid():
    """Time points like an ngspice transient: dense on edges, sparse between."""
    points = [np.arange(0.0, CYCLES * PERIOD, 20e-9)]
    for edge in edge_times():
        points.append(edge + np.linspace(0.0, EDGE, 5))
        step, offset = 0.5e-9, EDGE
        while step < 20e-9:
            offset += step
            points.append(np.array([edge + offset]))
            step *= 1.5
    grid = np.unique(np.round(np.concatenate(points), 15))
    return grid[grid <= CYCLES * PERIOD]


def pulse(time, rise, width):
    """Trapezoid logic pulse with EDGE transitions, repeated every PERIOD."""
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - rise) / EDGE, 0.0, 1.0)
    down = np.clip((phase - rise - width) / EDGE, 0.0, 1.0)
    return up - down


def stage_output(time, levels, swapped=False):
    """Level settles in the amplify phase and returns to zero in the reset phase.

    A stage with its clock phases swapped amplifies in p1 and resets in p2.
    """
    amplify, reset = (P1_RISE, P2_RISE) if swapped else (P2_RISE, P1_RISE)
    events = []
    for cycle in range(-1, CYCLES + 1):
        start = cycle * PERIOD
        level = levels[(cycle - MARKER_CYCLE) % STEPS]
        events.append((start + amplify, level, TAU_AMPLIFY))
        events.append((start + reset + (PERIOD if reset < amplify else 0.0), 0.0, TAU_RESET))
    events.sort()

    value = np.zeros_like(time)
    current = 0.0
    for index, (start, target, tau) in enumerate(events):
        end = events[index + 1][0] if index + 1 < len(events) else math.inf
        inside = (time >= start) & (time < end)
        elapsed = np.maximum(time[inside] - start - DELAY, 0.0)
        value[inside] = target + (current - target) * np.exp(-elapsed / tau)
        current = target + (current - target) * math.exp(-max(end - start - DELAY, 0.0) / tau)

    # Charge injection as the strobe opens its switches, after every sample
    since = np.mod(time - P2_FALL, PERIOD)
    shape = since / TAU_KICK * np.exp(1.0 - since / TAU_KICK)
    value += KICK * shape * (since < 200e-9)
    return value + OFFSET


def waveform(levels, swapped=False, reversed_wave=False):
    time = time_grid()
    signal = stage_output(time, levels, swapped)
    if reversed_wave:
        signal = 2 * OFFSET - signal
    strobe = VDDA * pulse(time, P2_RISE, STROBE)
    marker_edge = MARKER_CYCLE * PERIOD + 100e-9
    marker = VDDD * np.clip((time - marker_edge) / EDGE, 0.0, 1.0)
    return time, signal, strobe, marker


def wrdata_lines(time, signal, strobe, marker):
    return [f" {t:.8e}  {s:.8e}  {t:.8e}  {p:.8e}  {t:.8e}  {m:.8e}"
            for t, s, p, m in zip(time, signal, strobe, marker)]


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

CASES = {
    "clean":         ("no error", dict(levels=ideal())),
    "known":         ("level 2 +0.30 %, level 11 -0.17 % of FS",
                      dict(levels=with_errors({2: 0.30, 11: -0.17}))),
    "worst_late":    ("level 4 +0.25 %, level 12 -0.40 % of FS",
                      dict(levels=with_errors({4: 0.25, 12: -0.40}))),
    "worst_early":   ("level 4 +0.40 %, level 12 -0.25 % of FS",
                      dict(levels=with_errors({4: 0.40, 12: -0.25}))),
    "doubled":       ("level 6 repeats level 5", dict(levels=doubled(6))),
    "swapped":       ("clock phases swapped, the signal returns to zero in the strobe",
                      dict(levels=ideal(), swapped=True)),
    "reversed_half": ("second half of the period with the wrong sign",
                      dict(levels=half_reversed())),
    "reversed":      ("whole wave with the wrong sign", dict(levels=ideal(), reversed_wave=True)),
}


def write(name, description, lines):
    path = os.path.join(HERE, f"{name}.txt")
    with open(path, "w") as handle:
        handle.write(f"# Generated by tests/cases/make_staircases.py: {description}\n")
        handle.write("\n".join(lines) + "\n")


def main():
    for name, (description, options) in CASES.items():
        write(name, description, wrdata_lines(*waveform(**options)))

    # Damaged copies of the clean case
    lines = wrdata_lines(*waveform(ideal()))
    cut = int(np.searchsorted(time_grid(), 12.2e-6))
    write("truncated", "clean case cut off after 9 strobes past the marker", lines[:cut])
    garbled = list(lines)
    middle = len(garbled) // 2
    fields = garbled[middle].split()
    fields[1] = fields[1][:4] + "#" + fields[1][5:]
    garbled[middle] = "  ".join(fields)
    garbled[middle + 1] = "\x00\x7f\x1b[0m" + garbled[middle + 1][12:]
    write("garbled", "clean case with two garbled rows in the middle", garbled)
    return 0


if __name__ == "__main__":
    sys.exit(main())
