import numpy as np

from measure.data import MeasureError


def crossing_time(time, signal, level):
    """First time the signal reaches the level, interpolated between samples."""
    # A ramp that ends exactly at the level reaches it only to within rounding.
    reached = np.nonzero(signal >= level - 1e-9 * max(abs(level), 1.0))[0]
    if len(reached) == 0:
        raise MeasureError(f"the signal never reaches {level:g} (highest {np.max(signal):g})")
    index = reached[0]
    if index == 0 or signal[index] <= level:
        return float(time[index])
    before, after = signal[index - 1], signal[index]
    return float(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))


def settle_time(time, value, band):
    """Time after which the value stays within band (a fraction) of its final value.

    Entry into the band is interpolated between the last sample outside and the first inside.
    """
    final = value[-1]
    if final == 0:
        raise MeasureError("the final value is zero, so no band can be placed around it")
    outside = np.nonzero(np.abs(value - final) > band * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    index = outside[-1]
    if index == len(value) - 1:
        return float(time[-1])
    limit = final + np.sign(value[index] - final) * band * abs(final)
    before, after = value[index], value[index + 1]
    return float(time[index] + (limit - before) / (after - before) * (time[index + 1] - time[index]))


def startup_time(time, supply, reference, level, band):
    """Settling of the reference after the ideal supply ramp crosses the level, never negative."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis is not rising")
    return max(0.0, settle_time(time, reference, band) - crossing_time(time, supply, level))
