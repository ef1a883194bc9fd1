"""-3 dB bandwidth of the transimpedance in both ranges."""

import os

import numpy as np

from measure.data import MeasureError, log_crossing, main_guard, read_wrdata, report, run_dir, vector


def bandwidth(frequency, response):
    """First frequency at which |response| falls 3 dB below its value at the lowest frequency.

    Peaking above the low-frequency value is allowed; the crossing is interpolated in log-log.
    Returns (bandwidth in Hz, peaking in dB).
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 3 or frequency.size != magnitude.size:
        raise MeasureError("too few or mismatched points for a bandwidth")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising")
    if magnitude[0] <= 0:
        raise MeasureError("no response at the lowest frequency")

    bw, index, _ = log_crossing(frequency, magnitude, magnitude[0] / np.sqrt(2.0))
    peaking = 20 * np.log10(magnitude[: index + 1].max() / magnitude[0])
    return bw, float(peaking)


def main():
    path = os.path.join(run_dir(), "ac_ranges.txt")
    vectors = read_wrdata(path)
    frequency = vector(vectors, "frequency", path)
    figures = {}
    for name in ("low", "high"):
        response = vector(vectors, f"v(out_{name})", path)
        bw, peaking = bandwidth(frequency, response)
        figures[f"bw_{name}_hz"] = bw
        figures[f"zt_{name}_ac_ohm"] = float(abs(response[0]))
        figures[f"peaking_{name}_db"] = peaking
    report(figures)


if __name__ == "__main__":
    main_guard(main)
