"""SKY130 model includes for one corner, for the design scripts and block benches."""

import argparse
import os
import sys

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="nom", cap="nom"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-40, res="high", cap="high"),
    "ss_hot": dict(process="ss", vdd=1.62, temp=85, res="high", cap="high"),
    "ff_cold": dict(process="ff", vdd=1.98, temp=-40, res="low", cap="low"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=85, res="low", cap="low"),
}


def pdk_combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(path):
        raise RuntimeError(f"no SKY130 models under {path}")
    return path


def header(corner, mismatch=False, seed=1):
    """Model lines for a corner, the same files that the sign-off runs load."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    c = CORNERS[corner]
    base = pdk_combined()
    rescap = "res_typical__cap_typical" if c["res"] == "nom" else f"res_{c['res']}__cap_{c['cap']}"
    lines = [
        f"* {corner}: {c['process']}, {c['vdd']} V, {c['temp']} C, res {c['res']}, cap {c['cap']}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{c['process']}.spice",
        f".include {base}/continuous/parameters_res_{c['res']}.spice",
        f".include {base}/continuous/parameters_cap_{c['cap']}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    lines += [
        f".include {base}/corners/{c['process']}.spice",
        f".include {base}/corners/{c['process']}/specialized_cells.spice",
        f".include {base}/rescap/{rescap}.spice",
        f".include {base}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the model header of a corner")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    sys.stdout.write(header(args.corner, args.mismatch, args.seed))


if __name__ == "__main__":
    main()
