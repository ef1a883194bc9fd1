import numpy as np
import pytest

from measure.data import MeasureError
from measure.loopgain import crossover, phase_margin, tian


def two_pole(frequency, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def two_pole_margin(dc_gain, pole1, pole2):
    """Exact unity crossing and phase margin of a two-pole loop."""
    # (1 + x/p1^2)(1 + x/p2^2) = T0^2 with x = f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - dc_gain**2
    x = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    f_unity = np.sqrt(x)
    margin = 180 - np.degrees(np.arctan(f_unity / pole1) + np.arctan(f_unity / pole2))
    return margin, f_unity


FREQUENCY = np.logspace(2, 9, 141)


# KNOWN ANSWERS

@pytest.mark.parametrize("dc_gain, pole1, pole2", [(1000, 1e3, 5e6), (1000, 1e3, 1e6), (300, 1e4, 2e7)])
def test_two_pole_margin(dc_gain, pole1, pole2):
    expected, f_expected = two_pole_margin(dc_gain, pole1, pole2)
    margin, f_unity = phase_margin(FREQUENCY, two_pole(FREQUENCY, dc_gain, pole1, pole2))
    assert margin == pytest.approx(expected, abs=0.3)
    assert f_unity == pytest.approx(f_expected, rel=0.01)


def test_margins_differ_by_pole():
    # A second pole twice as far out must move the margin well beyond the tolerance.
    near, _ = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 2.5e6))
    far, _ = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 5e6))
    assert far - near > 5


def test_lowest_crossing_is_reported():
    # A resonant peak above the first crossing lifts |T| through one twice more.
    gain = two_pole(FREQUENCY, 1000, 1e3, 1e8)
    peak = 1 + 40 / (1 + 1j * (FREQUENCY / 5e7 - 5e7 / FREQUENCY) * 10)
    f_unity, _ = crossover(FREQUENCY, gain * peak)
    assert f_unity == pytest.approx(1e6, rel=0.02)


# TIAN COMBINATION

def probe_runs(frequency, gm, r_out, c_out, r_feedback, c_input, r_load):
    """Both probe runs on a small circuit solved by nodal analysis.

    The amplifier output a carries gm * v(n) sunk to ground, r_out and c_out. The probe
    sits between a and b. b has r_load to ground and r_feedback to the inverting input n,
    which has c_input to ground.
    """
    s = 2j * np.pi * frequency
    y_a = 1 / r_out + s * c_out
    y_f = 1 / r_feedback
    y_n = s * c_input
    return_v, forward_v, current_i = [], [], []
    for k in range(frequency.size):
        # unknowns: v_a, v_b, v_n, i_probe (from b to a through the source)
        def solve(v_inject, i_inject):
            m = np.zeros((4, 4), dtype=complex)
            rhs = np.zeros(4, dtype=complex)
            m[0] = [y_a[k], 0, gm, -1]
            m[1] = [0, 1 / r_load + y_f, -y_f, 1]
            rhs[1] = i_inject
            m[2] = [0, -y_f, y_f + y_n[k], 0]
            m[3] = [-1, 1, 0, 0]
            rhs[3] = v_inject
            return np.linalg.solve(m, rhs)

        v_a, v_b, _, _ = solve(1, 0)
        _, _, _, i_probe = solve(0, 1)
        return_v.append(v_a)
        forward_v.append(v_b)
        current_i.append(i_probe)
    return np.array(return_v), np.array(forward_v), np.array(current_i)


def test_tian_matches_return_ratio():
    frequency = np.logspace(3, 9, 61)
    gm, r_out, c_out, r_feedback, c_input, r_load = 2e-3, 50e3, 2e-12, 10e3, 10e-12, 20e3
    s = 2j * np.pi * frequency
    z_input = 1 / (s * c_input)
    z_node = 1 / (1 / r_out + s * c_out + 1 / r_load + 1 / (r_feedback + z_input))
    expected = gm * z_node * z_input / (r_feedback + z_input)

    gain = tian(*probe_runs(frequency, gm, r_out, c_out, r_feedback, c_input, r_load))
    assert np.allclose(gain, expected, rtol=1e-6)
    # Either injection alone is wrong here, so the combination is what is being checked.
    return_v, forward_v, _ = probe_runs(frequency, gm, r_out, c_out, r_feedback, c_input, r_load)
    assert not np.allclose(-return_v / forward_v, expected, rtol=0.05)


def test_tian_swapped_current_sign_is_caught():
    frequency = np.logspace(3, 9, 61)
    return_v, forward_v, current_i = probe_runs(frequency, 2e-3, 50e3, 2e-12, 10e3, 10e-12, 20e3)
    right = tian(return_v, forward_v, current_i)
    wrong = tian(return_v, forward_v, -current_i)
    assert not np.allclose(right, wrong, rtol=0.05)


# FAILURES

def test_no_crossover_is_an_error():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e8, 1e9))


def test_gain_below_one_is_an_error():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e3, 1e6))


def test_positive_feedback_is_an_error():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 1e3, 5e6))


def test_falling_frequency_is_an_error():
    gain = two_pole(FREQUENCY, 1000, 1e3, 5e6)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY[::-1], gain[::-1])


def test_unequal_runs_are_an_error():
    with pytest.raises(MeasureError):
        tian(np.ones(5), np.ones(5), np.ones(4) * 0.5)
