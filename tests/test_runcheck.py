import os

import pytest

from measure.runcheck import check, main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "tests", "cases", "runcheck.toml")

AMP = """.subckt amp a b vdd vss
XM1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 b b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends amp
"""


def header(process, vdd, temp, res="nom", cap="nom"):
    corner = f"* run at {process}, {vdd} V, {temp} C"
    if res != "nom":
        corner += f", res {res}, cap {cap}"
    return "\n".join([
        corner,
        f".include /kit/parameters_fet_{process}.spice",
        f".include /kit/parameters_res_{res}.spice",
        f".include /kit/parameters_cap_{cap}.spice",
    ]) + "\n"


def write_run(folder, head, mismatch=0, seed=1, cells=AMP, log="done\n"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(head + f".param MC_MM_SWITCH={mismatch}\n.option seed={seed}\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.log").write_text(log)


def good_tree(root):
    write_run(root / "spec" / "dc" / "tt", header("tt", 1.8, 27))
    write_run(root / "spec" / "dc" / "ss_hot", header("ss", 1.62, 85, "high", "high"))
    for k in (1, 2, 3):
        write_run(root / "spec" / "offset" / f"tt_sample_{k}", header("tt", 1.8, 27), mismatch=1, seed=k)
    return root


def test_good_tree_passes(tmp_path):
    runs, problems = check(good_tree(tmp_path), CONFIG)
    assert problems == []
    assert runs == 5
    assert main([str(tmp_path), CONFIG]) == 0


def test_missing_corner_fails(tmp_path):
    good_tree(tmp_path)
    for name in ("run.sp", "cells.spice", "run.log"):
        (tmp_path / "spec" / "dc" / "ss_hot" / name).unlink()
    (tmp_path / "spec" / "dc" / "ss_hot").rmdir()
    _, problems = check(tmp_path, CONFIG)
    assert problems == ["dc/ss_hot: did not run"]


@pytest.mark.parametrize("wrong", [
    header("tt", 1.62, 85, "high", "high"),
    header("ss", 1.8, 85, "high", "high"),
    header("ss", 1.62, -40, "high", "high"),
    header("ss", 1.62, 85, "low", "low"),
    header("ss", 1.62, 85),
])
def test_wrong_corner_models_fail(tmp_path, wrong):
    good_tree(tmp_path)
    (tmp_path / "spec" / "dc" / "ss_hot" / "run.sp").write_text(wrong + ".param MC_MM_SWITCH=0\n")
    _, problems = check(tmp_path, CONFIG)
    assert problems and all(p.startswith("dc/ss_hot") for p in problems)


def test_ideal_element_in_a_block_fails(tmp_path):
    good_tree(tmp_path)
    cells = AMP.replace("XM2 b b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1", "E1 b 0 a 0 1000")
    (tmp_path / "spec" / "dc" / "tt" / "cells.spice").write_text(cells)
    _, problems = check(tmp_path, CONFIG)
    assert any("ideal element: E1" in p for p in problems)


def test_block_without_transistors_fails(tmp_path):
    good_tree(tmp_path)
    (tmp_path / "spec" / "dc" / "tt" / "cells.spice").write_text(".subckt amp a b vdd vss\nR1 a b 1k\n.ends\n")
    _, problems = check(tmp_path, CONFIG)
    assert any("amp has no transistor" in p for p in problems)


def test_repeated_seed_and_missing_mismatch_fail(tmp_path):
    good_tree(tmp_path)
    write_run_path = tmp_path / "spec" / "offset" / "tt_sample_3" / "run.sp"
    write_run_path.write_text(header("tt", 1.8, 27) + ".param MC_MM_SWITCH=0\n.option seed=2\n")
    _, problems = check(tmp_path, CONFIG)
    assert any("mismatch switch is not on" in p for p in problems)
    assert any("share a seed" in p for p in problems)


def test_error_in_log_fails(tmp_path):
    good_tree(tmp_path)
    (tmp_path / "spec" / "dc" / "tt" / "run.log").write_text("Error: unknown subckt\n")
    _, problems = check(tmp_path, CONFIG)
    assert problems == ["dc/tt: the log holds an ngspice error"]


def test_missing_run_folder_fails(tmp_path):
    assert main([str(tmp_path / "nothing"), CONFIG]) == 1


def test_garbled_header_fails(tmp_path):
    good_tree(tmp_path)
    (tmp_path / "spec" / "dc" / "tt" / "run.sp").write_text("* ran somewhere\n.param MC_MM_SWITCH=0\n")
    _, problems = check(tmp_path, CONFIG)
    assert "dc/tt: no corner header" in problems
