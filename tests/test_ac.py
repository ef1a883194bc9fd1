import os

import numpy as np
import pytest

from measure.ac import bandwidth
from measure.data import MeasureError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def second_order(frequency, f0, q, gain=1.0):
    s = 1j * frequency / f0
    return gain / (s * s + s / q + 1)


def test_single_pole_bandwidth():
    frequency = np.logspace(2, 8, 601)
    response = 1e6 / (1 + 1j * frequency / 120e3)
    bw, peaking = bandwidth(frequency, response)
    assert bw == pytest.approx(120e3, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_butterworth_bandwidth_equals_its_natural_frequency():
    frequency = np.logspace(2, 8, 601)
    bw, _ = bandwidth(frequency, second_order(frequency, 1.5e6, 1 / np.sqrt(2)))
    assert bw == pytest.approx(1.5e6, rel=0.01)


def test_peaking_is_reported_and_crossing_is_after_the_peak():
    frequency = np.logspace(2, 8, 601)
    q = 2.0
    bw, peaking = bandwidth(frequency, second_order(frequency, 1e6, q))
    assert peaking == pytest.approx(20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q))), abs=0.1)
    # the -3 dB point of a Q = 2 pair lies about 1.55 times above f0
    assert 1.4e6 < bw < 1.7e6


def test_scaled_response_gives_the_same_bandwidth():
    frequency = np.logspace(2, 8, 301)
    response = 1 / (1 + 1j * frequency / 1e5)
    assert bandwidth(frequency, 1e6 * response)[0] == pytest.approx(bandwidth(frequency, response)[0])


def test_never_falls_is_an_error():
    frequency = np.logspace(2, 4, 50)
    with pytest.raises(MeasureError):
        bandwidth(frequency, 1 / (1 + 1j * frequency / 1e9))


def test_falling_frequency_is_an_error():
    frequency = np.logspace(8, 2, 50)
    with pytest.raises(MeasureError):
        bandwidth(frequency, 1 / (1 + 1j * frequency / 1e5))


def test_complex_columns_are_joined():
    vectors = read_wrdata(os.path.join(CASES, "ac_ranges_good.txt"))
    assert vectors["v(out_low)"].dtype == complex
    assert vectors["v(out_low)"][0] == pytest.approx(1e4 - 1j)
    assert vectors["frequency"][-1] == pytest.approx(1e8)


def test_post_script_prints_both_ranges(tmp_path, run_post):
    frequency = np.logspace(2, 8, 301)
    low = 1e4 / (1 + 1j * frequency / 1.5e6)
    high = 1e6 / (1 + 1j * frequency / 1.2e5)
    with open(tmp_path / "ac_ranges.txt", "w") as handle:
        handle.write(" frequency v(out_low) v(out_low) v(out_high) v(out_high)\n")
        for row in zip(frequency, low.real, low.imag, high.real, high.imag):
            handle.write(" ".join(f"{x:.7e}" for x in row) + "\n")
    result = run_post("measure.ac", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["bw_low_hz"]) == pytest.approx(1.5e6, rel=0.01)
    assert float(figures["bw_high_hz"]) == pytest.approx(1.2e5, rel=0.01)


def test_post_script_fails_on_missing_file(tmp_path, run_post):
    assert run_post("measure.ac", tmp_path).returncode != 0


def test_post_script_fails_on_garbled_file(tmp_path, run_post):
    (tmp_path / "ac_ranges.txt").write_text(open(os.path.join(CASES, "ac_ranges_garbled.txt")).read())
    assert run_post("measure.ac", tmp_path).returncode != 0


def test_post_script_fails_on_missing_range(tmp_path, run_post):
    (tmp_path / "ac_ranges.txt").write_text(" frequency v(out_low) v(out_low)\n 1e2 1 0\n 1e3 1 0\n 1e4 0.1 0\n")
    assert run_post("measure.ac", tmp_path).returncode != 0
