# ==================================================================
# test_sheet.py  Line spectrum of held levels
# ==================================================================

import json
import math

import numpy as np
import pytest

from daysine import sheet

ANGLE = (np.arange(16) + 0.5) * math.pi / 8


def test_pure_sine_has_only_the_inherent_images():
    orders, lines = sheet.held_lines(np.sin(ANGLE), highest=33)
    image = 20 * math.log10(np.sinc(15 / 16) / np.sinc(1 / 16))
    assert lines[0] == pytest.approx(0.0)
    assert lines[14] == pytest.approx(image, abs=1e-6)
    assert lines[16] == pytest.approx(20 * math.log10(abs(np.sinc(17 / 16)) / np.sinc(1 / 16)), abs=1e-6)
    assert np.all(lines[1:14] < -200)


def test_third_harmonic_is_read_with_its_hold_shape():
    orders, lines = sheet.held_lines(np.sin(ANGLE) + 0.01 * np.sin(3 * ANGLE), highest=8)
    assert lines[2] == pytest.approx(-40 + 20 * math.log10(np.sinc(3 / 16) / np.sinc(1 / 16)), abs=1e-6)


def test_short_or_missing_input_fails(tmp_path):
    with pytest.raises(sheet.SheetError):
        sheet.held_lines(np.ones(15))
    with pytest.raises(sheet.SheetError):
        sheet.held_lines(np.zeros(16))
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(sheet.SheetError):
        sheet.read_runs(tmp_path)
