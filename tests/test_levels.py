# ==================================================================
# test_levels.py  Level finder on synthetic staircases
# ==================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from daysine import levels

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, f"{name}.txt")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "daysine.levels", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def write_rows(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_clean_staircase():
    result = levels.analyse(case("clean"))
    assert result.worst_pct < 1e-4
    assert result.amplitude == pytest.approx(0.690, abs=1e-6)
    assert result.offset == pytest.approx(0.004, abs=1e-6)
    assert abs(result.phase) < 1e-6
    assert len(result.levels) == 16


def test_sample_times():
    result = levels.analyse(case("clean"))
    expected = 3e-6 + np.arange(16) * 1e-6 + 993.5e-9 - 2e-9
    assert np.allclose(result.times, expected, atol=1e-12)


def test_known_errors():
    result = levels.analyse(case("known"))
    assert result.errors_pct[2] == pytest.approx(0.30, abs=0.002)
    assert result.errors_pct[11] == pytest.approx(-0.17, abs=0.002)
    assert result.worst_level == 2
    assert result.worst_pct == pytest.approx(0.30, abs=0.002)
    others = np.delete(result.errors_pct, [2, 11])
    assert np.max(np.abs(others)) < 0.17


def test_worst_later_and_negative():
    result = levels.analyse(case("worst_late"))
    assert result.worst_level == 12
    assert result.errors_pct[12] == pytest.approx(-0.40, abs=0.002)
    assert result.errors_pct[4] == pytest.approx(0.25, abs=0.002)
    assert result.worst_pct == pytest.approx(0.40, abs=0.002)


def test_worst_earlier_and_positive():
    result = levels.analyse(case("worst_early"))
    assert result.worst_level == 4
    assert result.errors_pct[4] == pytest.approx(0.40, abs=0.002)
    assert result.errors_pct[12] == pytest.approx(-0.25, abs=0.002)
    assert result.worst_pct == pytest.approx(0.40, abs=0.002)


def test_doubled_step_exceeds_limit():
    result = levels.analyse(case("doubled"))
    assert result.worst_pct > 0.5
    assert result.worst_level in (5, 6)


def test_command_line_figures():
    completed = run(case("known"))
    assert completed.returncode == 0, completed.stderr
    found = figures(completed.stdout)
    assert found["level_error_pct"] == pytest.approx(0.30, abs=0.002)
    assert found["amplitude_vpk"] == pytest.approx(0.690, abs=1e-5)
    assert found["offset_mv"] == pytest.approx(4.0, abs=1e-3)
    assert found["phase_deg"] == pytest.approx(0.0, abs=1e-3)
    assert "wake_us" not in found


def test_figure_name():
    completed = run(case("clean"), "--name", "sinestep_error")
    assert completed.returncode == 0, completed.stderr
    assert "sinestep_error" in figures(completed.stdout)


# ------------------------------------------------------------------
# Wake time
# ------------------------------------------------------------------

def test_wake_time_within_limit():
    completed = run(case("known"), "--release", "0.5e-6", "--limit", "0.5")
    assert completed.returncode == 0, completed.stderr
    found = figures(completed.stdout)
    assert found["wake_us"] == pytest.approx(18.9915 - 0.5, abs=1e-4)


def test_wake_time_missing_when_limit_missed():
    completed = run(case("known"), "--release", "0.5e-6", "--limit", "0.2")
    assert completed.returncode == 0, completed.stderr
    assert "wake_us" not in figures(completed.stdout)
    assert "misses the limit" in completed.stdout


def test_release_needs_limit():
    completed = run(case("clean"), "--release", "0.5e-6")
    assert completed.returncode != 0


# ------------------------------------------------------------------
# Cases that must be caught
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("swapped", "clock phases swapped"),
    ("reversed_half", "polarity"),
    ("reversed", "polarity"),
    ("truncated", "strobe falling edges"),
    ("garbled", "non-numeric"),
])
def test_caught(name, message):
    with pytest.raises(levels.WaveError, match=message):
        levels.analyse(case(name))
    completed = run(case(name), "--release", "0", "--limit", "0.5")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert message in completed.stderr


def test_ragged_row(tmp_path):
    lines = open(case("clean")).read().splitlines()
    lines[500] = " ".join(lines[500].split()[:4])
    path = tmp_path / "ragged.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(levels.WaveError, match="4 columns"):
        levels.analyse(path)


def test_time_backwards(tmp_path):
    lines = open(case("clean")).read().splitlines()
    lines[800], lines[801] = lines[801], lines[800]
    path = tmp_path / "backwards.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(levels.WaveError, match="time runs backwards"):
        levels.analyse(path)


def test_time_columns_disagree(tmp_path):
    rows = [[t, 0.0, t, 0.0, t * 1.01, 0.0] for t in np.linspace(1e-9, 1e-6, 50)]
    path = tmp_path / "columns.txt"
    write_rows(path, rows)
    with pytest.raises(levels.WaveError, match="time columns disagree"):
        levels.analyse(path)


def test_no_marker_edge(tmp_path):
    time, signal, strobe, marker = levels.read_wave(case("clean"))
    path = tmp_path / "nomarker.txt"
    write_rows(path, np.column_stack([time, signal, time, strobe, time, np.zeros_like(time)]))
    with pytest.raises(levels.WaveError, match="marker has no rising edge"):
        levels.analyse(path)


def test_empty_and_missing(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing\n")
    with pytest.raises(levels.WaveError, match="data rows"):
        levels.analyse(path)
    with pytest.raises(levels.WaveError, match="cannot read"):
        levels.analyse(tmp_path / "absent.txt")


def test_binary_file(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(levels.WaveError):
        levels.analyse(path)
