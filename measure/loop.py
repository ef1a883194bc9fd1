"""Phase margins of the TIA in both ranges and of the output buffer, from benches/loop.sp."""

import os

import numpy as np

from measure.data import MeasureError, main_guard, read_wrdata, report, run_dir, vector
from measure.loopgain import phase_margin, tian

PROBES = {
    "tia": ("v(tia_amp)", "v(tia_out)", "i(vprobe_tia)"),
    "buffer": ("v(buffer_amp)", "v(out)", "i(vprobe_buffer)"),
}
RANGES = ("low", "high")
POINTS = ("zero", "full")


def loop_gain(folder, loop, range_name, point):
    """Frequency and loop gain of one loop at one range and operating point."""
    return_name, forward_name, current_name = PROBES[loop]
    stem = os.path.join(folder, f"{loop}_{range_name}_{point}")
    voltage_run = read_wrdata(stem + "_v.dat")
    current_run = read_wrdata(stem + "_i.dat")

    frequency = vector(voltage_run, "frequency", stem + "_v.dat")
    if not np.array_equal(frequency, vector(current_run, "frequency", stem + "_i.dat")):
        raise MeasureError(f"{stem}: the two probe runs have different frequencies")
    gain = tian(
        vector(voltage_run, return_name, stem + "_v.dat"),
        vector(voltage_run, forward_name, stem + "_v.dat"),
        vector(current_run, current_name, stem + "_i.dat"),
    )
    return frequency, gain


def worst_margin(folder, loop, cases):
    """Lowest phase margin over (range, point) cases, with its crossover."""
    worst = None
    for range_name, point in cases:
        try:
            margin, f_unity = phase_margin(*loop_gain(folder, loop, range_name, point))
        except MeasureError as error:
            raise MeasureError(f"{loop} {range_name} {point}: {error}") from None
        if worst is None or margin < worst[0]:
            worst = (margin, f_unity)
    return worst


def figures(folder):
    low = worst_margin(folder, "tia", [("low", point) for point in POINTS])
    high = worst_margin(folder, "tia", [("high", point) for point in POINTS])
    buffer = worst_margin(folder, "buffer", [(r, p) for r in RANGES for p in POINTS])
    return {
        "pm_low_deg": low[0],
        "pm_high_deg": high[0],
        "pm_buffer_deg": buffer[0],
        "fc_low_hz": low[1],
        "fc_high_hz": high[1],
        "fc_buffer_hz": buffer[1],
    }


def main():
    report(figures(run_dir()))


if __name__ == "__main__":
    main_guard(main)
