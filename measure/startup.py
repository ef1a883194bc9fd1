import os

import numpy as np

from measure.data import MeasureError, main_guard, read_wrdata, report, run_dir, vector
from measure.settling import startup_time

SUPPLY = "v(supply)"
PROBE = "v(xbias.res_top)"
LOW_SUPPLY = 1.62
HIGH_SUPPLY = 1.98
BAND = 0.05

# A reference left near zero has no band to settle into: its start-up time is the whole run.
DEAD_REFERENCE_V = 1e-3


def ramp_time_us(path):
    data = read_wrdata(path)
    time = vector(data, "time", path)
    supply = vector(data, SUPPLY, path)
    reference = vector(data, PROBE, path)
    if abs(reference[-1]) < DEAD_REFERENCE_V:
        return 1e6 * float(time[-1])
    return 1e6 * startup_time(time, supply, reference, LOW_SUPPLY, BAND)


def rejection_pct(path):
    """Change of the reference over the supply range, in % of its value at the low supply."""
    data = read_wrdata(path)
    supply = vector(data, "v-sweep", path)
    reference = vector(data, PROBE, path)
    if supply.min() > LOW_SUPPLY + 1e-6 or supply.max() < HIGH_SUPPLY - 1e-6:
        raise MeasureError(f"{path} sweeps {supply.min():g} to {supply.max():g} V, not {LOW_SUPPLY} to {HIGH_SUPPLY} V")
    low = float(np.interp(LOW_SUPPLY, supply, reference))
    if abs(low) < DEAD_REFERENCE_V:
        raise MeasureError(f"{path}: the reference is {low:g} V at {LOW_SUPPLY} V")
    return 100 * float(reference.max() - reference.min()) / abs(low)


def figures(folder):
    return {
        "t_fast_us": ramp_time_us(os.path.join(folder, "startup_fast.dat")),
        "t_slow_us": ramp_time_us(os.path.join(folder, "startup_slow.dat")),
        "psr_pct": rejection_pct(os.path.join(folder, "supply_sweep.dat")),
    }


def main():
    report(figures(run_dir()))


if __name__ == "__main__":
    main_guard(main)
