"""Device sizes of every block, with the budget line each serves, and the headroom margins."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from sizing import gmid
from sizing.kit import header

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("bias", "opamp", "feedback")
MOS = re.compile(r"^([pn]fet_01v8(?:_lvt)?)$")

# Budget lines the key opamp devices answer to
BUDGET = {
    "xm1": "input pair: gm1 >= 600 uS in weak inversion, >= 250 um^2 a device",
    "xm2": "input pair: gm1 >= 600 uS in weak inversion, >= 250 um^2 a device",
    "xm3": "mirror load: gm3/gm1 <= 0.5, >= 300 um^2 a device",
    "xm4": "mirror load: gm3/gm1 <= 0.5, >= 300 um^2 a device",
}
PAIR_AREA_UM2 = 250
MIRROR_AREA_UM2 = 300
GM1_MIN_S = 600e-6
MIRROR_RATIO_MAX = 0.5
TAIL_MARGIN_V = 0.15
DRAIN_GATE_MARGIN_V = 0.05


class SizingError(RuntimeError):
    pass


def devices(block):
    """Instances of a block's file: name, model, parameters and the reason after '$'."""
    path = ROOT / "design" / f"{block}.sp"
    if not path.is_file():
        raise SizingError(f"missing {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = []
    for line in lines:
        if not line[:1].upper() in ("X", "C", "R"):
            continue
        text, _, reason = line.partition("$")
        fields = text.split()
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), "")
        value = "" if model or len(fields) < 4 else fields[3]
        found.append(dict(name=fields[0].lower(), model=model.replace("sky130_fd_pr__", ""),
                          params=params, value=value, reason=reason.strip()))
    return found


def size_text(device):
    p = device["params"]
    if "w" in p and "l" in p:
        text = f"w={p['w']} l={p['l']}"
        if "nf" in p and p["nf"] != "1":
            text += f" nf={p['nf']}"
        if MOS.search(device["model"] or ""):
            text += f" ({float(p['w']) * float(p['l']):.0f} um^2)"
        return text
    return device["value"]


# OPERATING POINT

def op_deck(corner, vin):
    cells = "\n".join((ROOT / "design" / f"{b}.sp").read_text() for b in ("bias", "opamp"))
    names = ("xm1", "xm2", "xm3", "xm4", "xm6")
    vectors = []
    for name in names:
        model = next(d["model"] for d in devices("opamp") if d["name"] == name)
        for parameter in ("gm", "id", "vth"):
            vectors.append(f"@m.xbuf.{name}.msky130_fd_pr__{model}[{parameter}]")
    lines = [
        f"sizing operating point at {corner}, buffer input {vin} V",
        header(corner).rstrip(),
        cells,
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd 1",
        f"Vin in_src 0 {vin}",
        "Rin in_src in 50",
        "Vref ref_src 0 0.5",
        "Rref ref_src ref 50",
        "Xbias vdd 0 ibias_tia ibias_buffer bias",
        "Xtia vdd 0 ref tia_out tia_out ibias_tia opamp",
        "Xbuf vdd 0 in out out ibias_buffer opamp",
        "Cload out 0 5p",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for index, vector in enumerate(vectors):
        lines.append(f"let v{index} = {vector}")
        lines.append(f'echo "{vector} = $&v{index}"')
    for node in ("vdd", "in", "out", "xbuf.tail", "xbuf.x1", "xbuf.x2"):
        lines.append(f'echo "v({node}) = $&v({node})"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(corner, vin):
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
        deck_path = Path(folder) / "op.sp"
        deck_path.write_text(op_deck(corner, vin))
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if result.returncode != 0 or "v(out)" not in values:
        raise SizingError(f"operating point at {corner} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    def device(name, parameter):
        key = next((k for k in values if k.startswith(f"@m.xbuf.{name}.") and k.endswith(f"[{parameter}]")), None)
        if key is None:
            raise SizingError(f"no {parameter} of {name} at {corner}")
        return values[key]
    return values, device


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description="print device sizes, budget lines and headroom margins")
    parser.add_argument("--tables", default=str(gmid.DEFAULT_OUT))
    args = parser.parse_args(argv)
    (ROOT / "build").mkdir(exist_ok=True)
    short = []

    for block in BLOCKS:
        print(f"== {block}")
        for device in devices(block):
            line = BUDGET.get(device["name"]) if block == "opamp" else None
            reason = device["reason"] or "as above"
            print(f"  {device['name']:<6} {device['model'] or 'wire load':<22} {size_text(device):<34} {reason}")
            if line:
                print(f"  {'':<6} budget: {line}")

    # Input pair and mirror at typical, checked against the gm/ID tables
    pair = next(d for d in devices("opamp") if d["name"] == "xm1")
    mirror = next(d for d in devices("opamp") if d["name"] == "xm3")
    values, device = operating_point("tt", 0.5)
    gm1, id1 = device("xm1", "gm"), abs(device("xm1", "id"))
    gm3 = device("xm3", "gm")
    print("== opamp at tt, input 0.5 V")
    for d, gm, current in ((pair, gm1, id1), (mirror, gm3, abs(device("xm3", "id")))):
        model = MOS.search(d["model"]).group(1)
        w, l = float(d["params"]["w"]), float(d["params"]["l"])
        line = f"  {d['name']}: gm = {gm * 1e6:.0f} uS at {current * 1e6:.1f} uA, gm/ID = {gm / current:.1f} /V"
        try:
            table = gmid.lookup("tt", model, min(max(l, gmid.LENGTHS[0]), gmid.LENGTHS[-1]), gm / current,
                                out=args.tables)
            line += f", the table gives w = {current / table['id_per_w']:.0f} um against {w:.0f} um drawn"
        except (gmid.TableError, ValueError) as error:
            line += f" (table: {error})"
        print(line)
    checks = [
        ("gm1", gm1, GM1_MIN_S, gm1 >= GM1_MIN_S, "S"),
        ("gm3/gm1", gm3 / gm1, MIRROR_RATIO_MAX, gm3 / gm1 <= MIRROR_RATIO_MAX, ""),
        ("pair area", float(pair["params"]["w"]) * float(pair["params"]["l"]), PAIR_AREA_UM2,
         float(pair["params"]["w"]) * float(pair["params"]["l"]) >= PAIR_AREA_UM2, "um^2"),
        ("mirror area", float(mirror["params"]["w"]) * float(mirror["params"]["l"]), MIRROR_AREA_UM2,
         float(mirror["params"]["w"]) * float(mirror["params"]["l"]) >= MIRROR_AREA_UM2, "um^2"),
    ]

    # R1: tail headroom at ss_cold, inputs at 0.5 V
    values, device = operating_point("ss_cold", 0.5)
    tail = values["v(vdd)"] - values["v(xbuf.tail)"]
    checks.append(("tail source-drain, ss_cold, 0.5 V", tail, TAIL_MARGIN_V, tail >= TAIL_MARGIN_V, "V"))

    # R5: pair drain-gate margin at ff_hot, buffer input at 0.15 V
    values, device = operating_point("ff_hot", 0.15)
    margins = []
    for name, gate, drain in (("xm1", "out", "xbuf.x1"), ("xm2", "in", "xbuf.x2")):
        margins.append(values[f"v({gate})"] + abs(device(name, "vth")) - values[f"v({drain})"])
    margin = min(margins)
    checks.append(("pair drain-gate margin, ff_hot, 0.15 V", margin, DRAIN_GATE_MARGIN_V,
                   margin >= DRAIN_GATE_MARGIN_V, "V"))

    print("== budget margins")
    for name, value, bound, met, unit in checks:
        print(f"  {name:<42} {value:.4g} {unit} (bound {bound:g}) {'met' if met else 'MISSED'}")
        if not met:
            short.append(name)
    if short:
        print("missed: " + ", ".join(short))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as error:
        sys.stderr.write(f"size: {error}\n")
        sys.exit(1)
