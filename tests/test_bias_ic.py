import os
import shutil

import numpy as np
import pytest

from measure import bias_ic
from measure.data import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SUPPLY = 1.8
COLUMNS = ["kind", "temp_c", "ic_gate_n", "ic_gate_p", "initial_gate_n", "initial_gate_p", "final", "dc",
           "ic_held_gate_n", "ic_held_gate_p", "ic_held_start", "initial_held_gate_n", "initial_held_gate_p",
           "initial_held_start", "held_final", "held_dc"]


def settled_runs(temperatures=bias_ic.SWEPT_TEMPERATURES):
    """Rows as the deck writes them, every release settled exactly on its DC point."""
    rows = []
    fractions = [0, 0.2, 0.4, 0.6, 0.8, 1]
    cases = [(0, 27, n, p, n, p, 1) for n in fractions for p in fractions]
    cases += [(1, t, n, p, n, 1 - n, p) for t in temperatures for n in (0, 1) for p in (0, 1)]
    for kind, celsius, gate_n, gate_p, held_n, held_p, held_start in cases:
        dc = 0.048 * (1 + 2e-3 * (celsius - 27))
        row = dict(kind=kind, temp_c=celsius, final=dc, dc=dc, held_final=dc, held_dc=dc)
        for name, fraction in (("gate_n", gate_n), ("gate_p", gate_p), ("held_gate_n", held_n),
                               ("held_gate_p", held_p), ("held_start", held_start)):
            row[f"ic_{name}"] = row[f"initial_{name}"] = fraction * SUPPLY
        rows.append(row)
    return rows


def write_runs(folder, rows):
    with open(os.path.join(folder, "releases.dat"), "w") as handle:
        handle.write(" index " + " ".join(COLUMNS) + "\n")
        for index, row in enumerate(rows):
            handle.write(" " + " ".join(f"{value:.10e}" for value in [index] + [row[name] for name in COLUMNS]) + "\n")


def test_settled_runs_give_zero(tmp_path):
    write_runs(tmp_path, settled_runs())
    assert bias_ic.figures(str(tmp_path))["worst_pct"] == pytest.approx(0, abs=1e-9)


def test_known_distance(tmp_path):
    rows = settled_runs()
    rows[40]["final"] = rows[40]["dc"] * 1.02
    write_runs(tmp_path, rows)
    figures = bias_ic.figures(str(tmp_path))
    assert figures["worst_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["worst_run"] == 40
    assert figures["worst_temp_c"] == pytest.approx(rows[40]["temp_c"])


def test_run_left_at_zero_current_shows(tmp_path):
    rows = settled_runs()
    rows[36]["held_final"] = 1e-9
    write_runs(tmp_path, rows)
    figures = bias_ic.figures(str(tmp_path))
    assert figures["worst_pct"] == pytest.approx(100, abs=0.01)
    assert figures["worst_held"] == 1


@pytest.mark.parametrize("first, second", [(5, 100), (100, 5)])
def test_worst_in_either_order(tmp_path, first, second):
    rows = settled_runs()
    rows[first]["final"] = rows[first]["dc"] * 0.995
    rows[second]["held_final"] = rows[second]["held_dc"] * 0.97
    write_runs(tmp_path, rows)
    figures = bias_ic.figures(str(tmp_path))
    assert figures["worst_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["worst_run"] == second
    assert figures["worst_held"] == 1


def test_initial_condition_not_applied_fails(tmp_path):
    rows = settled_runs()
    rows[50]["initial_held_start"] = rows[50]["ic_held_start"] + 0.3
    write_runs(tmp_path, rows)
    with pytest.raises(MeasureError):
        bias_ic.figures(str(tmp_path))


def test_missing_temperature_fails(tmp_path):
    write_runs(tmp_path, settled_runs(bias_ic.SWEPT_TEMPERATURES[:-1]))
    with pytest.raises(MeasureError):
        bias_ic.figures(str(tmp_path))


def test_missing_grid_run_fails(tmp_path):
    write_runs(tmp_path, settled_runs()[1:])
    with pytest.raises(MeasureError):
        bias_ic.figures(str(tmp_path))


def test_garbled_data_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "bias_ic_garbled.dat"), tmp_path / "releases.dat")
    with pytest.raises(MeasureError):
        bias_ic.figures(str(tmp_path))


def test_post_script_exits_nonzero_without_data(tmp_path, run_post):
    result = run_post("measure.bias_ic", str(tmp_path))
    assert result.returncode == 1
    assert "worst_pct" not in result.stdout


def test_post_script_prints_figures(tmp_path, run_post):
    rows = settled_runs()
    rows[7]["final"] = rows[7]["dc"] * 1.005
    write_runs(tmp_path, rows)
    result = run_post("measure.bias_ic", str(tmp_path))
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "worst_pct = 0.5"
