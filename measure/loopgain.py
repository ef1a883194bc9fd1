"""Loop gain from a two-injection probe (Tian's method), and its phase margin."""

import numpy as np

from measure.data import MeasureError, log_crossing


def tian(return_voltage, forward_voltage, probe_current, injected=1.0):
    """Loop gain T from the voltage-injection and current-injection runs at one break point.

    The probe is a voltage source whose positive node is the forward side (toward the
    feedback network) and a current source injecting into that same node. return_voltage
    and forward_voltage are the two sides in the voltage run. probe_current is the current
    through the voltage source, positive from its positive node to its negative one (as
    ngspice reports it), in the current run. A negative-feedback loop gives positive T at
    low frequency.
    """
    return_voltage = np.asarray(return_voltage, dtype=complex)
    forward_voltage = np.asarray(forward_voltage, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if not (return_voltage.shape == forward_voltage.shape == probe_current.shape):
        raise MeasureError("the probe runs have different lengths")
    if np.any(forward_voltage == 0) or np.any(probe_current == injected):
        raise MeasureError("the probe runs give a zero divisor")

    voltage_gain = -return_voltage / forward_voltage
    current_gain = probe_current / (injected - probe_current)
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasureError("the probe runs give a zero divisor")
    return (voltage_gain * current_gain - 1) / denominator


def crossover(frequency, gain):
    """Lowest unity crossing of |T| going down: (frequency, phase in degrees).

    The phase is unwrapped from the lowest frequency, where T must be positive.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != gain.size:
        raise MeasureError("loop gain needs at least two points on one frequency scale")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency scale is not positive and rising")
    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > 90:
        raise MeasureError("loop gain is not positive at the lowest frequency (sign of the probe?)")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    f_unity, k, share = log_crossing(frequency, magnitude, 1.0)
    phase_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return f_unity, phase_unity


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover in Hz, at the lowest unity crossing."""
    f_unity, phase_unity = crossover(frequency, gain)
    return 180.0 + phase_unity, f_unity
