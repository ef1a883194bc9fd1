import math
import os

import numpy as np
import pytest

from sizing import gmid
from sizing.gmid import TableError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

SLOPE = 1.3
THERMAL = 0.02585
THRESHOLD = 0.5
FLICKER = 2e-7


# EKV CURVE
# id = IS ln^2(1 + e^x), x = (vgs - vt) / (2 n UT), so gm/ID = e^x / ((1 + e^x) ln(1 + e^x) n UT)

def specific_current(length):
    return 2e-6 * gmid.WIDTH / length


def ekv_current(vgs, length):
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    return specific_current(length) * np.log1p(np.exp(x)) ** 2


def ekv_gm_id(vgs):
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    return np.exp(x) / ((1 + np.exp(x)) * np.log1p(np.exp(x)) * SLOPE * THERMAL)


def ekv_vgs_at(gm_id):
    low, high = -1.0, 3.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ekv_gm_id(middle) > gm_id:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def synthetic_sweep(device="nfet_01v8"):
    vgs = np.tile(np.arange(gmid.VGS_POINTS) * gmid.VGS_STEP, len(gmid.VDS))
    sweep = {"v-sweep": vgs}
    flicker = {}
    for index, length in enumerate(gmid.LENGTHS):
        current = ekv_current(vgs, length)
        gm = current * ekv_gm_id(vgs)
        values = dict(id=current, gm=gm, gds=gm / 100, cgg=np.full_like(vgs, 1e-14), vth=np.full_like(vgs, THRESHOLD))
        for parameter, value in values.items():
            sweep[gmid.vector_name(device, index, parameter)] = value
        for point in range(len(vgs)):
            key = divmod(point, gmid.VGS_POINTS)
            flicker.setdefault(key, [0.0] * len(gmid.LENGTHS))[index] = FLICKER / math.sqrt(length) * gm[point]
    return sweep, flicker


@pytest.fixture
def rows():
    sweep, flicker = synthetic_sweep()
    return gmid.build_rows(sweep, flicker, "nfet_01v8")


# EXTRACTION

def test_rows_carry_the_analytic_gm_id(rows):
    for row in rows[::37]:
        assert row["gm_id"] == pytest.approx(float(ekv_gm_id(row["vgs"])), rel=1e-9)
        assert row["id_per_w"] == pytest.approx(float(ekv_current(row["vgs"], row["l_um"])) / gmid.WIDTH, rel=1e-9)
        assert row["flicker"] == pytest.approx(FLICKER / math.sqrt(row["l_um"]), rel=1e-9)


@pytest.mark.parametrize("target", [5.0, 10.0, 15.0, 20.0, 25.0])
def test_lookup_inverts_the_curve(rows, target):
    result = gmid.lookup_rows(rows, 1.0, target)
    vgs = ekv_vgs_at(target)
    assert result["vgs"] == pytest.approx(vgs, abs=2e-3)
    assert result["id_per_w"] == pytest.approx(float(ekv_current(vgs, 1.0)) / gmid.WIDTH, rel=0.02)


def test_lookup_between_lengths_is_log_linear(rows):
    result = gmid.lookup_rows(rows, math.sqrt(2.0), 12.0)
    vgs = ekv_vgs_at(12.0)
    assert result["id_per_w"] == pytest.approx(float(ekv_current(vgs, math.sqrt(2.0))) / gmid.WIDTH, rel=0.02)
    assert result["flicker"] == pytest.approx(FLICKER / 2 ** 0.25, rel=1e-3)


def test_lookup_out_of_range(rows):
    with pytest.raises(ValueError):
        gmid.lookup_rows(rows, 1.0, 60.0)
    with pytest.raises(ValueError):
        gmid.lookup_rows(rows, 0.2, 10.0)


def test_table_round_trip(rows, tmp_path):
    path = gmid.table_path(tmp_path, "tt", "nfet_01v8")
    gmid.write_table(path, rows)
    loaded = gmid.load("tt", "nfet_01v8", out=tmp_path)
    assert len(loaded) == len(rows)
    assert gmid.lookup("tt", "nfet_01v8", 2.0, 10.0, out=tmp_path)["id_per_w"] == pytest.approx(
        gmid.lookup_rows(rows, 2.0, 10.0)["id_per_w"], rel=1e-4)


# BAD INPUT

@pytest.mark.parametrize("name", ["gmid_garbled.csv", "gmid_columns.csv", "gmid_empty.csv", "gmid_absent.csv"])
def test_bad_tables_fail(name):
    with pytest.raises(TableError):
        gmid.read_table(os.path.join(CASES, name))


def test_truncated_noise_log_fails():
    with open(os.path.join(CASES, "gmid_truncated.log")) as handle:
        with pytest.raises(TableError):
            gmid.parse_flicker(handle.read())


def test_short_sweep_fails():
    sweep, flicker = synthetic_sweep()
    sweep["v-sweep"] = sweep["v-sweep"][:-1]
    with pytest.raises(TableError):
        gmid.build_rows(sweep, flicker, "nfet_01v8")


def test_missing_vector_fails():
    sweep, flicker = synthetic_sweep()
    del sweep[gmid.vector_name("nfet_01v8", 2, "gds")]
    with pytest.raises(TableError):
        gmid.build_rows(sweep, flicker, "nfet_01v8")


def test_lengths_fit_every_device():
    assert min(gmid.LENGTHS) >= 0.42


# NGSPICE

def test_model_gm_matches_the_slope_of_its_current(tmp_path):
    corner, device, _, error = gmid.run_one(("tt", "nfet_01v8", str(tmp_path)))
    assert error is None
    rows = gmid.load(corner, device, out=tmp_path)
    curve = [r for r in rows if r["l_um"] == 2.0 and r["vds"] == 0.9]
    vgs = np.array([r["vgs"] for r in curve])
    current = np.array([r["id_per_w"] for r in curve])
    slope = np.gradient(np.log(current), vgs)
    gm_id = np.array([r["gm_id"] for r in curve])
    moderate = (gm_id > 5) & (gm_id < 20)
    assert moderate.sum() > 5
    assert np.allclose(slope[moderate], gm_id[moderate], rtol=0.05)
