"""gm/ID tables of the SKY130 core devices, swept in ngspice at each corner."""

import argparse
import csv
import math
import multiprocessing
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure.data import MeasureError, read_wrdata
from sizing.kit import CORNERS, header

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_OUT = ROOT / "build" / "gmid"

DEVICES = {
    "nfet_01v8": 1,
    "nfet_01v8_lvt": 1,
    "pfet_01v8": -1,
    "pfet_01v8_lvt": -1,
}
DEFAULT_CORNERS = ("tt", "ss_cold", "ff_hot")
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH = 10.0
DIFFUSION = 0.29
VDS = (0.3, 0.9)
VGS_STEP = 0.02
VGS_POINTS = 91
NOISE_HZ = 1e3
COLUMNS = ("l_um", "vds", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth", "flicker")
PARAMETERS = ("id", "gm", "gds", "cgg", "vth")


class TableError(RuntimeError):
    """A sweep that failed, or a table that cannot be read."""


def device_name(device, index):
    return f"m.xm{index + 1}.msky130_fd_pr__{device}"


def vector_name(device, index, parameter):
    return f"@{device_name(device, index)}[{parameter}]"


# DECK

def deck(corner, device, data_file):
    sign = DEVICES[device]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = [f"gm/ID sweep of {device} at {corner}", header(corner).rstrip()]

    # Every length shares one drain sense, so one noise run gives all lengths.
    for index, length in enumerate(LENGTHS):
        lines.append(
            f"XM{index + 1} d g 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )
    lines += [
        f"vd dd 0 {sign * VDS[0]:g}",
        "vsense dd d 0",
        "hsense out 0 vsense 1",
        "vg g 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
    ]

    flicker = " ".join(f"onoise.{device_name(device, i)}.1overf" for i in range(len(LENGTHS)))
    for vds_index, vds in enumerate(VDS):
        lines += [
            f"alter vd dc = {sign * vds:g}",
            "let k = 0",
            f"repeat {VGS_POINTS}",
            f"  let vgs = {sign} * k * {VGS_STEP:g}",
            "  alter vg dc = $&vgs",
            f"  echo point {vds_index} $&k",
            f"  noise v(out) vg dec 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
            f"  print {flicker}",
            "  destroy noise1",
            "  let k = k + 1",
            "end",
        ]

    saved = ["v(d)"] + [
        vector_name(device, i, p) for i in range(len(LENGTHS)) for p in PARAMETERS
    ]
    vgs_end = sign * VGS_STEP * (VGS_POINTS - 1)
    lines += [
        "save " + " ".join(saved),
        f"dc vg 0 {vgs_end:g} {sign * VGS_STEP:g} vd {sign * VDS[0]:g} {sign * VDS[1]:g} "
        f"{sign * (VDS[1] - VDS[0]):g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(saved),
        "echo sweep done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# PARSING

POINT = re.compile(r"^point\s+(\d+)\s+(\d+)\s*$")
NOISE_LINE = re.compile(r"^onoise\.m\.xm(\d+)\.\S+\.1overf\s*=\s*(\S+)\s*$")


def parse_flicker(text, lengths=len(LENGTHS)):
    """Output 1/f densities per (vds index, vgs index), one value per length."""
    points = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        match = POINT.match(line)
        if match:
            current = (int(match.group(1)), int(match.group(2)))
            points[current] = [math.nan] * lengths
            continue
        match = NOISE_LINE.match(line)
        if match and current is not None:
            index = int(match.group(1)) - 1
            if not 0 <= index < lengths:
                raise TableError(f"noise line for unknown device: {line}")
            try:
                points[current][index] = float(match.group(2))
            except ValueError:
                raise TableError(f"unparsed noise line: {line}") from None
    expected = len(VDS) * VGS_POINTS
    complete = [key for key, values in points.items() if all(math.isfinite(v) for v in values)]
    if len(complete) != expected:
        raise TableError(f"noise results for {len(complete)} of {expected} bias points")
    return points


def build_rows(sweep, flicker, device):
    """Table rows from the dc sweep vectors and the noise results of one deck."""
    vgs_all = np.abs(np.asarray(sweep["v-sweep"]))
    count = len(VDS) * VGS_POINTS
    if len(vgs_all) != count:
        raise TableError(f"dc sweep has {len(vgs_all)} points, expected {count}")
    rows = []
    for index, length in enumerate(LENGTHS):
        try:
            columns = {p: np.abs(np.asarray(sweep[vector_name(device, index, p)])) for p in PARAMETERS}
        except KeyError as error:
            raise TableError(f"dc sweep lacks {error}") from None
        for point in range(count):
            vds_index, vgs_index = divmod(point, VGS_POINTS)
            current = columns["id"][point]
            gm = columns["gm"][point]
            if current <= 0 or gm <= 0:
                continue
            rows.append({
                "l_um": length,
                "vds": VDS[vds_index],
                "vgs": round(float(vgs_all[point]), 6),
                "id_per_w": current / WIDTH,
                "gm_id": gm / current,
                "gm_gds": gm / columns["gds"][point] if columns["gds"][point] > 0 else math.inf,
                "ft_hz": gm / (2 * math.pi * columns["cgg"][point]),
                "vth": columns["vth"][point],
                "flicker": flicker[(vds_index, vgs_index)][index] / gm,
            })
    return rows


# FILES

def table_path(out, corner, device):
    return Path(out) / corner / f"{device}.csv"


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[name]:.6g}" for name in COLUMNS])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path}")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        names = next(reader, None)
        if names is None or tuple(names) != COLUMNS:
            raise TableError(f"{path} does not have the columns {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(fields)} fields")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise TableError(f"{path}:{number}: unparsed number") from None
            if not all(math.isfinite(v) for v in values[:6]):
                raise TableError(f"{path}:{number}: non-finite value")
            rows.append(dict(zip(COLUMNS, values)))
    if not rows:
        raise TableError(f"{path} is empty")
    return rows


def load(corner, device, out=DEFAULT_OUT):
    """Rows of one table as dicts of floats, keyed by the column names."""
    return read_table(table_path(out, corner, device))


# LOOKUP

def curve_at(rows, l_um, gm_id, vds):
    """Columns of one length and vds at a gm/ID, on the side above the gm/ID peak."""
    curve = sorted((r for r in rows if r["l_um"] == l_um and r["vds"] == vds), key=lambda r: r["vgs"])
    if len(curve) < 2:
        raise TableError(f"no curve for l = {l_um} um, vds = {vds} V")
    peak = max(range(len(curve)), key=lambda i: curve[i]["gm_id"])
    branch = curve[peak:][::-1]
    x = np.array([r["gm_id"] for r in branch])
    if not x[0] <= gm_id <= x[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {x[0]:.3g} to {x[-1]:.3g} at l = {l_um} um")
    result = {}
    for name in COLUMNS:
        if name in ("l_um", "vds", "gm_id"):
            continue
        y = np.array([r[name] for r in branch])
        if name in ("id_per_w", "ft_hz", "flicker", "gm_gds"):
            result[name] = float(np.exp(np.interp(gm_id, x, np.log(y))))
        else:
            result[name] = float(np.interp(gm_id, x, y))
    return result


def lookup_rows(rows, l_um, gm_id, vds=0.9):
    """Interpolate the columns at a gm/ID, and between lengths on a log scale."""
    lengths = sorted({r["l_um"] for r in rows if r["vds"] == vds})
    if not lengths:
        raise TableError(f"no rows at vds = {vds} V")
    if not lengths[0] <= l_um <= lengths[-1]:
        raise ValueError(f"l = {l_um} um is outside {lengths[0]} to {lengths[-1]} um")
    upper = next(l for l in lengths if l >= l_um)
    lower = max(l for l in lengths if l <= l_um)
    low = curve_at(rows, lower, gm_id, vds)
    if upper == lower:
        result = low
    else:
        high = curve_at(rows, upper, gm_id, vds)
        weight = math.log(l_um / lower) / math.log(upper / lower)
        result = {}
        for name in low:
            if name in ("id_per_w", "ft_hz", "flicker", "gm_gds"):
                result[name] = math.exp((1 - weight) * math.log(low[name]) + weight * math.log(high[name]))
            else:
                result[name] = (1 - weight) * low[name] + weight * high[name]
    result.update(l_um=l_um, vds=vds, gm_id=gm_id)
    return result


def lookup(corner, device, l_um, gm_id, vds=0.9, out=DEFAULT_OUT):
    return lookup_rows(load(corner, device, out), l_um, gm_id, vds)


# BUILD

def run_one(job):
    corner, device, out = job
    folder = Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)
    deck_file = folder / f"{device}.cir"
    data_file = f"{device}.dat"
    log_file = folder / f"{device}.log"
    (folder / data_file).unlink(missing_ok=True)
    deck_file.write_text(deck(corner, device, data_file))

    start = time.monotonic()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck_file.name], cwd=folder, env=env,
        capture_output=True, text=True,
    )
    log_file.write_text(result.stdout + result.stderr)
    elapsed = time.monotonic() - start
    try:
        if result.returncode != 0 or "sweep done" not in result.stdout:
            raise TableError(f"ngspice failed (exit {result.returncode}), see {log_file}")
        flicker = parse_flicker(result.stdout)
        try:
            sweep = read_wrdata(str(folder / data_file))
        except MeasureError as error:
            raise TableError(str(error)) from None
        rows = build_rows(sweep, flicker, device)
        if not rows:
            raise TableError("empty table")
        write_table(table_path(out, corner, device), rows)
    except TableError as error:
        return corner, device, elapsed, f"{error}"
    return corner, device, elapsed, None


def build(corners, out, processes=2):
    jobs = [(corner, device, str(out)) for corner in corners for device in DEVICES]
    with multiprocessing.Pool(processes) as pool:
        return pool.map(run_one, jobs, chunksize=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the gm/ID tables")
    parser.add_argument("--corners", nargs="+", default=list(DEFAULT_CORNERS), choices=sorted(CORNERS))
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    args = parser.parse_args(argv)

    start = time.monotonic()
    results = build(args.corners, args.out)
    failures = 0
    for corner, device, elapsed, error in results:
        status = error or f"written to {table_path(args.out, corner, device)}"
        print(f"{corner:8s} {device:14s} {elapsed:6.1f} s  {status}")
        failures += error is not None
    print(f"{len(results)} tables in {time.monotonic() - start:.1f} s, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
