import os
import shutil

import numpy as np
import pytest

from measure import bias_sweep
from measure.data import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

TEMPERATURES = np.arange(-55.0, 151.0, 5.0)
RUNS = [(1, 0), (1, 1), (-1, 0), (-1, 1)]


def working_curve(temperature):
    return 0.048 * (1 + 2e-3 * (temperature - 27))


def write_sweep(folder, bumps=None, log="bias_sweep_clean.log", runs=RUNS, temperatures=TEMPERATURES):
    """Curves on the working curve, each (direction, working) moved by bumps[key] = (celsius, fraction)."""
    bumps = bumps or {}
    rows = []
    for direction, working in runs:
        temperature = temperatures if direction == 1 else temperatures[::-1]
        current = working_curve(temperature)
        if (direction, working) in bumps:
            celsius, fraction = bumps[(direction, working)]
            current = np.where(np.abs(temperature - celsius) < 0.1, current * (1 + fraction), current)
        rows += [(direction, working, t, i) for t, i in zip(temperature, current)]
    with open(os.path.join(folder, "sweep.dat"), "w") as handle:
        handle.write(" point direction working temperature current\n")
        for index, row in enumerate(rows):
            handle.write(" " + " ".join(f"{value:.10e}" for value in (index, *row)) + "\n")
    shutil.copy(os.path.join(CASES, log), os.path.join(folder, "run.log"))


def test_equal_curves_give_zero(tmp_path):
    write_sweep(tmp_path)
    assert bias_sweep.figures(str(tmp_path))["updown_pct"] == pytest.approx(0, abs=1e-9)


def test_known_spread_and_temperature(tmp_path):
    write_sweep(tmp_path, {(1, 0): (110, 0.02)})
    figures = bias_sweep.figures(str(tmp_path))
    assert figures["updown_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["updown_temp_c"] == pytest.approx(110)


def test_spread_below_the_working_curve_counts(tmp_path):
    write_sweep(tmp_path, {(-1, 0): (-20, -0.5)})
    assert bias_sweep.figures(str(tmp_path))["updown_pct"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("bumps", [
    {(1, 0): (-20, 0.01), (-1, 0): (110, 0.03)},
    {(1, 0): (110, 0.03), (-1, 0): (-20, 0.01)},
])
def test_worst_in_either_order(tmp_path, bumps):
    write_sweep(tmp_path, bumps)
    figures = bias_sweep.figures(str(tmp_path))
    assert figures["updown_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["updown_temp_c"] == pytest.approx(110)


def test_stepping_at_a_first_point_is_allowed(tmp_path):
    write_sweep(tmp_path)
    assert bias_sweep.figures(str(tmp_path))["stepped_points"] == 0


@pytest.mark.parametrize("log", ["bias_sweep_stepped.log", "bias_sweep_source_stepped.log"])
def test_stepping_at_a_seeded_point_fails(tmp_path, log):
    write_sweep(tmp_path, log=log)
    figures = bias_sweep.figures(str(tmp_path))
    assert figures["stepped_points"] == 1
    assert figures["updown_pct"] == bias_sweep.STEPPED_PCT


def test_stepped_points_are_located():
    with open(os.path.join(CASES, "bias_sweep_stepped.log")) as handle:
        assert bias_sweep.stepped_points(handle.read()) == [(2, 1)]


def test_truncated_log_fails(tmp_path):
    write_sweep(tmp_path, log="bias_sweep_truncated.log")
    with pytest.raises(MeasureError):
        bias_sweep.figures(str(tmp_path))


def test_missing_curve_fails(tmp_path):
    write_sweep(tmp_path, runs=RUNS[:3])
    with pytest.raises(MeasureError):
        bias_sweep.figures(str(tmp_path))


def test_short_span_fails(tmp_path):
    write_sweep(tmp_path, temperatures=TEMPERATURES[:-1])
    with pytest.raises(MeasureError):
        bias_sweep.figures(str(tmp_path))


def test_garbled_data_fails(tmp_path):
    write_sweep(tmp_path)
    shutil.copy(os.path.join(CASES, "bias_sweep_garbled.dat"), tmp_path / "sweep.dat")
    with pytest.raises(MeasureError):
        bias_sweep.figures(str(tmp_path))


def test_post_script_exits_nonzero_without_data(tmp_path, run_post):
    shutil.copy(os.path.join(CASES, "bias_sweep_clean.log"), tmp_path / "run.log")
    result = run_post("measure.bias_sweep", str(tmp_path))
    assert result.returncode == 1
    assert "updown_pct" not in result.stdout


def test_post_script_exits_nonzero_without_log(tmp_path, run_post):
    write_sweep(tmp_path)
    os.remove(tmp_path / "run.log")
    result = run_post("measure.bias_sweep", str(tmp_path))
    assert result.returncode == 1


def test_post_script_prints_figures(tmp_path, run_post):
    write_sweep(tmp_path, {(1, 0): (0, 0.004)})
    result = run_post("measure.bias_sweep", str(tmp_path))
    assert result.returncode == 0
    assert result.stdout.splitlines()[0].startswith("updown_pct = 0.4")
