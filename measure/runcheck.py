"""Checks on a sign-off run's decks that a configuration of kind models leaves to the project."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOS = re.compile(r"\bsky130_fd_pr__[pn]fet_01v8\w*")
IDEAL = set("VIEGFHBSWTL")
HEADER = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C(?:, res (\w+), cap (\w+))?")


class RunError(RuntimeError):
    pass


def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def configuration(path):
    """Corners, benches and, for each bench, the corners and sample count its rows need."""
    config = load_toml(path)
    include = config.get("include")
    limits = load_toml(ROOT / include) if include else {}
    corners = {c["name"]: c for c in limits.get("corner", []) + config.get("corner", [])}
    benches = {b["name"]: b for b in config.get("bench", [])}
    needs = {}
    for row in limits.get("spec", []) + config.get("spec", []):
        bench = row["figure"].split(".", 1)[0]
        entry = needs.setdefault(bench, {"corners": set(), "samples": 0})
        entry["corners"].update(row.get("corners", corners))
        entry["samples"] = max(entry["samples"], row.get("samples", 0))
    return corners, benches, needs, config.get("library", {}).get("cells", [])


def subcircuits(text):
    """{name: [instance lines]} of every .subckt in a netlist."""
    blocks, name = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".subckt"):
            name = lower.split()[1]
            blocks[name] = []
        elif lower.startswith(".ends"):
            name = None
        elif name and line and line[0] not in "*+.$":
            blocks[name].append(line)
    return blocks


def check_cells(text, cells, where):
    problems = []
    blocks = subcircuits(text)
    present = [cell for cell in cells if cell in blocks]
    if not present:
        problems.append(f"{where}: none of the cells {', '.join(cells)} is in the netlist")
    for cell in present:
        lines = blocks[cell]
        if not any(MOS.search(line) for line in lines):
            problems.append(f"{where}: {cell} has no transistor")
        for line in lines:
            if line[0].upper() in IDEAL:
                problems.append(f"{where}: {cell} holds an ideal element: {line.split()[0]}")
    return problems


def check_header(text, corner, where):
    match = HEADER.match(text)
    if not match:
        return [f"{where}: no corner header"]
    process, vdd, temp, res, cap = match.groups()
    problems = []
    if process != corner["process"]:
        problems.append(f"{where}: process {process}, not {corner['process']}")
    if abs(float(vdd) - corner["vdd"]) > 1e-9 or abs(float(temp) - corner["temp"]) > 1e-9:
        problems.append(f"{where}: {vdd} V {temp} C, not {corner['vdd']} V {corner['temp']} C")
    if (res or "nom") != corner.get("res", "nom") or (cap or "nom") != corner.get("cap", "nom"):
        problems.append(f"{where}: res {res} cap {cap}, not {corner.get('res')} {corner.get('cap')}")
    for kind, value in (("fet", corner["process"]), ("res", corner.get("res", "nom")),
                        ("cap", corner.get("cap", "nom"))):
        if f"parameters_{kind}_{value}.spice" not in text:
            problems.append(f"{where}: parameters_{kind}_{value} is not loaded")
    return problems


def check_run(folder, corner, cells, where, mismatch):
    problems = []
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (folder / name).is_file():
            return [f"{where}: missing {name}"]
    deck = (folder / "run.sp").read_text()
    problems += check_header(deck, corner, where)
    problems += check_cells((folder / "cells.spice").read_text(), cells, where)
    switch = re.search(r"^\.param MC_MM_SWITCH=(\d)", deck, re.M)
    if switch is None or switch.group(1) != ("1" if mismatch else "0"):
        problems.append(f"{where}: mismatch switch is not {'on' if mismatch else 'off'}")
    if re.search(r"(?im)^\s*error", (folder / "run.log").read_text()):
        problems.append(f"{where}: the log holds an ngspice error")
    seed = re.search(r"^\.option seed=(\d+)", deck, re.M)
    return problems, (int(seed.group(1)) if seed else None)


def check(run_folder, config_path):
    corners, benches, needs, cells = configuration(config_path)
    spec = Path(run_folder) / "spec"
    problems, runs = [], 0
    if not spec.is_dir():
        raise RunError(f"no spec folder under {run_folder}")
    for bench, need in sorted(needs.items()):
        if bench not in benches:
            continue
        for name in sorted(need["corners"]):
            if need["samples"]:
                folders = [spec / bench / f"{name}_sample_{k}" for k in range(1, need["samples"] + 1)]
            else:
                folders = [spec / bench / name]
            seeds = []
            for folder in folders:
                where = f"{bench}/{folder.name}"
                if not folder.is_dir():
                    problems.append(f"{where}: did not run")
                    continue
                found, seed = check_run(folder, corners[name], cells, where, bool(need["samples"]))
                problems += found
                seeds.append(seed)
                runs += 1
            if need["samples"] and len(set(seeds)) != len(seeds):
                problems.append(f"{bench}/{name}: mismatch samples share a seed")
    return runs, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="check a sign-off run's decks")
    parser.add_argument("run", help="build/signoff/NAME")
    parser.add_argument("config", help="signoff/NAME.toml")
    args = parser.parse_args(argv)
    try:
        runs, problems = check(args.run, args.config)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"runcheck: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"runcheck: {problem}")
    if runs == 0:
        print("runcheck: no run was found")
        return 1
    print(f"runcheck: {runs} runs read, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
