import os
import shutil

import numpy as np
import pytest

from measure import startup
from measure.data import MeasureError
from measure.settling import crossing_time, settle_time, startup_time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def ramp(time, length, supply):
    return np.clip(time / length, 0, 1) * supply


def write_wave(path, time, supply, reference):
    with open(path, "w") as handle:
        handle.write(" time v(supply) v(xbias.res_top)\n")
        for row in zip(time, supply, reference):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def write_sweep(path, supply, reference):
    with open(path, "w") as handle:
        handle.write(" v-sweep v(xbias.res_top)\n")
        for row in zip(supply, reference):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def test_crossing_of_a_ramp():
    time = np.linspace(0, 2e-6, 2001)
    assert crossing_time(time, ramp(time, 1e-6, 1.8), 1.62) == pytest.approx(0.9e-6, rel=1e-6)


def test_crossing_at_the_end_of_a_ramp_to_the_level():
    time = np.linspace(0, 2e-3, 2001)
    assert crossing_time(time, ramp(time, 1e-3, 1.62), 1.62) == pytest.approx(1e-3, rel=1e-6)


def test_ramp_that_never_crosses_fails():
    time = np.linspace(0, 2e-6, 101)
    with pytest.raises(MeasureError):
        crossing_time(time, ramp(time, 1e-6, 1.5), 1.62)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential_from_either_side(sign):
    tau = 1e-6
    time = np.linspace(0, 30e-6, 30001)
    value = 0.05 * (1 - sign * np.exp(-time / tau))
    assert settle_time(time, value, 0.05) == pytest.approx(tau * np.log(20), rel=1e-3)


def test_last_excursion_sets_the_settling():
    time = np.linspace(0, 10e-6, 10001)
    value = np.full_like(time, 0.05)
    value[(time > 6e-6) & (time < 7e-6)] = 0.06
    assert settle_time(time, value, 0.05) == pytest.approx(7e-6, abs=2e-9)


def test_startup_time_from_the_crossing():
    time = np.linspace(0, 40e-6, 40001)
    supply = ramp(time, 1e-6, 1.8)
    reference = np.where(time < 5.9e-6, 0.0, 0.048)
    assert startup_time(time, supply, reference, 1.62, 0.05) == pytest.approx(5e-6, abs=2e-9)


def test_early_settling_clamps_at_zero():
    time = np.linspace(0, 1.1e-3, 11001)
    supply = ramp(time, 1e-3, 1.98)
    reference = np.where(time < 300e-6, 0.0, 0.048)
    assert startup_time(time, supply, reference, 1.62, 0.05) == 0.0


def write_run(folder, fast_delay=5e-6, slow_delay=0.0, reference=0.048):
    time = np.linspace(0, 100e-6, 10001)
    write_wave(os.path.join(folder, "startup_fast.dat"), time, ramp(time, 1e-6, 1.8),
               np.where(time < 0.9e-6 + fast_delay, 0.0, reference))
    time = np.linspace(0, 1.1e-3, 11001)
    write_wave(os.path.join(folder, "startup_slow.dat"), time, ramp(time, 1e-3, 1.8),
               np.where(time < 0.9e-3 + slow_delay, 0.0, reference))
    supply = np.linspace(1.62, 1.98, 37)
    write_sweep(os.path.join(folder, "supply_sweep.dat"), supply, 0.048 * (1 + 0.04 * (supply - 1.62)))


def test_figures(tmp_path):
    write_run(tmp_path, fast_delay=5e-6, slow_delay=12e-6)
    figures = startup.figures(str(tmp_path))
    assert figures["t_fast_us"] == pytest.approx(5.0, abs=0.02)
    assert figures["t_slow_us"] == pytest.approx(12.0, abs=0.2)
    assert figures["psr_pct"] == pytest.approx(100 * 0.04 * 0.36, rel=1e-6)


def test_dead_reference_takes_the_whole_run(tmp_path):
    write_run(tmp_path, reference=0.0)
    figures = startup.figures(str(tmp_path))
    assert figures["t_fast_us"] == pytest.approx(100.0)
    assert figures["t_slow_us"] == pytest.approx(1100.0)


def test_short_supply_sweep_fails(tmp_path):
    write_run(tmp_path)
    supply = np.linspace(1.62, 1.9, 29)
    write_sweep(tmp_path / "supply_sweep.dat", supply, np.full_like(supply, 0.048))
    with pytest.raises(MeasureError):
        startup.figures(str(tmp_path))


def test_garbled_data_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "startup_garbled.dat"), tmp_path / "startup_slow.dat")
    with pytest.raises(MeasureError):
        startup.figures(str(tmp_path))


def test_post_script_exits_nonzero_without_data(tmp_path, run_post):
    result = run_post("measure.startup", str(tmp_path))
    assert result.returncode == 1
    assert "t_fast_us" not in result.stdout


def test_post_script_prints_figures(tmp_path, run_post):
    write_run(tmp_path)
    result = run_post("measure.startup", str(tmp_path))
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["t_fast_us", "t_slow_us", "psr_pct"]
