import os
import re
import sys

import numpy as np

from measure.data import MeasureError, main_guard, read_wrdata, report, run_dir, vector

SPAN = (-55.0, 150.0)
RUNS = 4

# A sweep that had to step at a point seeded by its neighbour is a failure of the circuit, not of
# the measurement, so it is printed as this spread and judged by the row's limit.
STEPPED_PCT = 1000.0

POINT = re.compile(r"^sweep_point (\d+) (\d+)\s*$")
STEPPING = re.compile(r"(?i)starting .*(gmin|source) stepping")


def stepped_points(log_text):
    """(run, point) of every seeded point that needed gmin or source stepping.

    The first point of each run starts from its seed, not from a neighbour, so it is left out.
    """
    stepped, current, ended = [], None, False
    for line in log_text.splitlines():
        if line.startswith("sweep_end"):
            ended, current = True, None
            continue
        match = POINT.match(line)
        if match:
            current = (int(match[1]), int(match[2]))
        elif current and STEPPING.search(line) and current[1] > 0:
            stepped.append(current)
    if not ended:
        raise MeasureError("the log has no sweep_end, so the deck did not run to its end")
    return sorted(set(stepped))


def read_curves(path):
    """{(direction, working): (temperature, current)} with each curve in rising temperature."""
    data = read_wrdata(path)
    direction = vector(data, "direction", path)
    working = vector(data, "working", path)
    temperature = vector(data, "temperature", path)
    current = vector(data, "current", path)

    curves = {}
    for key in sorted(set(zip(direction.tolist(), working.tolist()))):
        mask = (direction == key[0]) & (working == key[1])
        order = np.argsort(temperature[mask])
        curve = temperature[mask][order], current[mask][order]
        if curve[0][0] > SPAN[0] + 0.01 or curve[0][-1] < SPAN[1] - 0.01:
            raise MeasureError(f"{path}: curve {key} covers {curve[0][0]:g} to {curve[0][-1]:g} C")
        curves[key] = curve
    if len(curves) != RUNS or (1.0, 1.0) not in curves:
        raise MeasureError(f"{path} holds {len(curves)} curves, not the {RUNS} of both directions and seeds")
    return curves


def spread_pct(curves, working=(1.0, 1.0)):
    """Largest spread among the curves at any temperature, in % of the working-point curve there."""
    temperature, reference = curves[working]
    stack = np.array([np.interp(temperature, *curve) for curve in curves.values()])
    spread = 100 * (stack.max(axis=0) - stack.min(axis=0)) / np.maximum(np.abs(reference), 1e-12)
    worst = int(np.argmax(spread))
    return float(spread[worst]), float(temperature[worst])


def figures(folder):
    log_path = os.path.join(folder, "run.log")
    if not os.path.isfile(log_path):
        raise MeasureError(f"missing log {log_path}")
    with open(log_path, errors="replace") as handle:
        stepped = stepped_points(handle.read())

    spread, temperature = spread_pct(read_curves(os.path.join(folder, "sweep.dat")))
    if stepped:
        sys.stderr.write(f"bias_sweep: gmin or source stepping at seeded points (run, point) {stepped}\n")
        spread = STEPPED_PCT
    return {"updown_pct": spread, "updown_temp_c": temperature, "stepped_points": len(stepped)}


def main():
    report(figures(run_dir()))


if __name__ == "__main__":
    main_guard(main)
