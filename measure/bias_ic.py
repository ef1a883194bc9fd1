import os

import numpy as np

from measure.data import MeasureError, main_guard, read_wrdata, report, run_dir, vector

GRID_RUNS = 36
SWEPT_TEMPERATURES = [-55 + 10 * step for step in range(21)] + [150]
EXTREMES = 4
IC_TOLERANCE_V = 0.02

# Each copy: (initial-condition column, the value found at t = 0), then its settled and DC current.
COPIES = {
    "free": ([("ic_gate_n", "initial_gate_n"), ("ic_gate_p", "initial_gate_p")], "final", "dc"),
    "held": ([("ic_held_gate_n", "initial_held_gate_n"), ("ic_held_gate_p", "initial_held_gate_p"),
              ("ic_held_start", "initial_held_start")], "held_final", "held_dc"),
}


def read_releases(path):
    data = read_wrdata(path)
    names = ["kind", "temp_c"] + [name for held, final, dc in COPIES.values()
                                  for pair in held for name in pair] + [name for _, final, dc in COPIES.values() for name in (final, dc)]
    return {name: vector(data, name, path) for name in names}


def check_coverage(releases):
    kind, temperature = releases["kind"], releases["temp_c"]
    if np.count_nonzero(kind == 0) != GRID_RUNS:
        raise MeasureError(f"{np.count_nonzero(kind == 0)} grid runs, not {GRID_RUNS}")
    if len(set(temperature[kind == 0].round(3))) != 1:
        raise MeasureError("the grid runs were not all at one temperature")
    swept = temperature[kind == 1]
    for celsius in SWEPT_TEMPERATURES:
        found = np.count_nonzero(np.abs(swept - celsius) < 0.01)
        if found != EXTREMES:
            raise MeasureError(f"{found} extreme runs at {celsius} C, not {EXTREMES}")
    if len(swept) != EXTREMES * len(SWEPT_TEMPERATURES):
        raise MeasureError(f"{len(swept)} extreme runs, not {EXTREMES * len(SWEPT_TEMPERATURES)}")


def check_initial_conditions(releases):
    """A run whose nodes did not start where they were asked to is no evidence at all."""
    for held, _, _ in COPIES.values():
        for asked, found in held:
            error = np.abs(releases[asked] - releases[found])
            if np.any(error > IC_TOLERANCE_V):
                worst = int(np.argmax(error))
                raise MeasureError(f"run {worst}: {found} is {releases[found][worst]:.3f} V, "
                                   f"asked for {releases[asked][worst]:.3f} V")


def distances_pct(releases):
    """Distance of each settled current from the DC point at its temperature, both copies."""
    rows = []
    for copy, (_, final, dc) in COPIES.items():
        reference = np.maximum(np.abs(releases[dc]), 1e-12)
        rows.append((copy, 100 * np.abs(releases[final] - releases[dc]) / reference))
    return rows


def worst_release(releases):
    worst = (-1.0, None, None)
    for copy, distance in distances_pct(releases):
        index = int(np.argmax(distance))
        if distance[index] > worst[0]:
            worst = (float(distance[index]), copy, index)
    return worst


def figures(folder):
    releases = read_releases(os.path.join(folder, "releases.dat"))
    check_coverage(releases)
    check_initial_conditions(releases)
    distance, copy, index = worst_release(releases)
    return {
        "worst_pct": distance,
        "worst_temp_c": float(releases["temp_c"][index]),
        "worst_run": index,
        "worst_held": 1 if copy == "held" else 0,
    }


def main():
    report(figures(run_dir()))


if __name__ == "__main__":
    main_guard(main)
