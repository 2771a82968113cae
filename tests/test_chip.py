# ==================================================================
# test_chip.py  Chip bench figures on a synthetic held staircase
# ==================================================================

import math

import numpy as np
import pytest

from daysine import chip

PERIOD = 1e-6
AMPLITUDE = 1.2
VCM = 0.9
START = 2.1e-6
RELEASE = 0.75e-6


def held_staircase(glitch=0.0, third=0.0):
    """Output that takes level k in p2 of cycle k + 2 and holds it, with an optional dip after p2 starts
    and an optional 3rd harmonic of the given relative amplitude."""
    time = np.arange(0, 20e-6, 2e-9)
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time - cycle * PERIOD
    strobe = np.where((phase > 0.505e-6) & (phase < 0.995e-6), 1.8, 0.0)
    step = np.clip(cycle - 2 - (phase < 0.505e-6), -1, 15)
    angle = (step + 0.5) * math.pi / 8
    level = np.where(step >= 0, AMPLITUDE * (np.sin(angle) + third * np.sin(3 * angle)), 0.0)
    dip = (step == 4) & (phase > 0.505e-6) & (phase < 0.525e-6)
    signal = level - glitch * dip
    ready = np.where(time >= START, 1.8, 0.0)
    return time, signal, strobe, ready


def write(folder, glitch=0.0, rest_p=0.003, rest_n=-0.001, third=0.0):
    time, signal, strobe, ready = held_staircase(glitch, third)
    waiting = time < START
    outp = VCM + signal / 2 + rest_p * waiting
    outn = VCM - signal / 2 + rest_n * waiting
    pd = np.where(time < RELEASE, 1.8, 0.0)
    vcm = np.full_like(time, VCM)
    np.savetxt(folder / "wave.txt", np.column_stack([time, signal, time, strobe, time, ready]))
    np.savetxt(folder / "rest.txt", np.column_stack([time, outp, time, outn, time, vcm, time, ready, time, pd]))


def figures(capsys, folder, limit="0.5"):
    code = chip.main([str(folder), "--limit", limit])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in values.items()}, printed


def test_known_answer(tmp_path, capsys):
    write(tmp_path)
    code, values, _ = figures(capsys, tmp_path)
    assert code == 0
    assert values["level_error_pct"] < 1e-6
    assert values["amplitude_vpk"] == pytest.approx(AMPLITUDE, rel=1e-6)
    assert values["rest_error_mv"] == pytest.approx(3.0, abs=1e-6)
    assert values["flat_error_pct"] < 1e-6
    # level 15 is sampled at the end of p2 in cycle 17
    assert values["wake_us"] == pytest.approx(1e6 * (17.995e-6 - 2e-9 - RELEASE), abs=0.01)


def test_harmonics_known_answer(tmp_path, capsys):
    write(tmp_path, third=10 ** (-55 / 20))
    code, values, _ = figures(capsys, tmp_path)
    assert code == 0
    assert values["harmonic_rejection_db"] == pytest.approx(55.0, abs=0.01)
    assert values["worst_harmonic"] == 3


def test_rest_picks_worst_in_both_orders(tmp_path, capsys):
    write(tmp_path, rest_p=-0.001, rest_n=0.004)
    _, values, _ = figures(capsys, tmp_path)
    assert values["rest_error_mv"] == pytest.approx(4.0, abs=1e-6)
    write(tmp_path, rest_p=0.004, rest_n=-0.001)
    _, values, _ = figures(capsys, tmp_path)
    assert values["rest_error_mv"] == pytest.approx(4.0, abs=1e-6)


def test_dip_between_equal_steps(tmp_path, capsys):
    write(tmp_path, glitch=0.024)
    _, values, _ = figures(capsys, tmp_path)
    assert values["flat_error_pct"] == pytest.approx(2.0, abs=1e-6)


def test_missed_limit_gives_no_wake(tmp_path, capsys):
    write(tmp_path)
    code, values, printed = figures(capsys, tmp_path, limit="-1")
    assert code == 0
    assert "wake_us" not in values
    assert "misses the limit" in printed


@pytest.mark.parametrize("damage", ["missing", "garbled", "columns"])
def test_bad_rest_file_fails(tmp_path, capsys, damage):
    write(tmp_path)
    rest = tmp_path / "rest.txt"
    if damage == "missing":
        rest.unlink()
    elif damage == "garbled":
        rest.write_text(rest.read_text().replace("e-", "x-", 3))
    else:
        rest.write_text("\n".join(" ".join(line.split()[:8]) for line in rest.read_text().splitlines()))
    code, values, _ = figures(capsys, tmp_path)
    assert code == 1
    assert values == {}


# ------------------------------------------------------------------
# Harmonics of one period of levels
# ------------------------------------------------------------------

ANGLE = (np.arange(16) + 0.5) * math.pi / 8


def tones(*pairs):
    levels = np.sin(ANGLE)
    for order, dbc in pairs:
        levels = levels + 10 ** (-dbc / 20) * np.sin(order * ANGLE + 0.3 * order)
    return 0.4 + 0.6 * levels


def test_harmonic_known_answer_and_factor_of_two():
    assert chip.harmonic_rejection(tones((3, 55.0))) == pytest.approx((55.0, 3), abs=1e-6)
    doubled = chip.harmonic_rejection(0.4 + 0.6 * (np.sin(ANGLE) + 2 * 10 ** (-55 / 20) * np.sin(3 * ANGLE)))
    assert doubled[0] == pytest.approx(55.0 - 20 * math.log10(2), abs=1e-6)


def test_harmonic_worst_in_both_orders():
    assert chip.harmonic_rejection(tones((3, 55.0), (5, 58.0))) == pytest.approx((55.0, 3), abs=1e-6)
    assert chip.harmonic_rejection(tones((3, 58.0), (5, 55.0))) == pytest.approx((55.0, 5), abs=1e-6)


def test_harmonic_range_ends():
    assert chip.harmonic_rejection(tones((2, 62.0), (7, 61.0))) == pytest.approx((61.0, 7), abs=1e-6)
    assert chip.harmonic_rejection(tones((7, 62.0), (2, 61.0))) == pytest.approx((61.0, 2), abs=1e-6)
    # offset and the Nyquist bin are not harmonics 2 to 7
    nyquist = tones() + 0.1 * np.sin(8 * ANGLE)
    assert chip.harmonic_rejection(nyquist)[0] > 200


@pytest.mark.parametrize("levels", [np.zeros(15), np.full(16, np.nan), np.zeros(16)])
def test_harmonic_bad_levels_fail(levels):
    with pytest.raises(chip.WaveError):
        chip.harmonic_rejection(levels)
