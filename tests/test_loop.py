import os
import shutil

import numpy as np
import pytest

from measure import loop
from measure.data import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
KNOWN = os.path.join(CASES, "loop_known")

# The files in loop_known hold two-pole loops, T0 / ((1 + jf/f1)(1 + jf/f2)), split between a
# 2 kOhm amplifier output and a 5 kOhm load, so neither run alone gives T.
LOOPS = {
    ("tia", "low", "zero"): (1000, 2e3, 4e6),
    ("tia", "low", "full"): (500, 4e3, 8e6),
    ("tia", "high", "zero"): (1000, 1e3, 3e6),
    ("tia", "high", "full"): (800, 1e3, 1.5e6),
    ("buffer", "low", "zero"): (1000, 5e3, 20e6),
    ("buffer", "low", "full"): (900, 5e3, 15e6),
    ("buffer", "high", "zero"): (1000, 5e3, 18e6),
    ("buffer", "high", "full"): (700, 5e3, 10e6),
}


def expected_margin(key):
    """Exact phase margin of one of the loops above."""
    dc_gain, pole1, pole2 = LOOPS[key]
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    f_unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - dc_gain**2))) / (2 * a))
    return 180 - np.degrees(np.arctan(f_unity / pole1) + np.arctan(f_unity / pole2))


def test_figures_pick_the_worst():
    figures = loop.figures(KNOWN)
    low = min(expected_margin(("tia", "low", p)) for p in loop.POINTS)
    high = min(expected_margin(("tia", "high", p)) for p in loop.POINTS)
    buffer = min(expected_margin(("buffer", r, p)) for r in loop.RANGES for p in loop.POINTS)
    assert figures["pm_low_deg"] == pytest.approx(low, abs=0.5)
    assert figures["pm_high_deg"] == pytest.approx(high, abs=0.5)
    assert figures["pm_buffer_deg"] == pytest.approx(buffer, abs=0.5)


@pytest.mark.parametrize("cases", [
    [("low", "zero"), ("high", "full")],
    [("high", "full"), ("low", "zero")],
])
def test_worst_in_either_order(cases):
    margin, _ = loop.worst_margin(KNOWN, "buffer", cases)
    assert margin == pytest.approx(expected_margin(("buffer", "high", "full")), abs=0.5)


@pytest.mark.parametrize("cases", [
    [("low", "zero"), ("low", "full")],
    [("low", "full"), ("low", "zero")],
])
def test_worst_of_the_low_range_in_either_order(cases):
    margin, _ = loop.worst_margin(KNOWN, "tia", cases)
    expected = min(expected_margin(("tia", "low", p)) for p in loop.POINTS)
    assert margin == pytest.approx(expected, abs=0.5)


def test_missing_file_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(KNOWN, folder)
    os.remove(folder / "buffer_high_full_i.dat")
    with pytest.raises(MeasureError):
        loop.figures(str(folder))


def test_garbled_file_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(KNOWN, folder)
    shutil.copy(os.path.join(CASES, "loop_garbled.dat"), folder / "tia_low_zero_v.dat")
    with pytest.raises(MeasureError):
        loop.figures(str(folder))


def test_post_script_exits_nonzero_without_data(tmp_path, run_post):
    result = run_post("measure.loop", str(tmp_path))
    assert result.returncode == 1
    assert "pm_" not in result.stdout


def test_post_script_prints_figures(run_post):
    result = run_post("measure.loop", KNOWN)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:3] == ["pm_low_deg", "pm_high_deg", "pm_buffer_deg"]
