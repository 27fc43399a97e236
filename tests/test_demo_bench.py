import os
import re
import shutil
import subprocess

import pytest

from osmira import ROOT

PATCH = ROOT / "tests" / "faults" / "demo_challenge_swap.patch"
NEEDED = ["Makefile", "blocks", "verilog", "tests/faults"]
PASSED = re.compile(r"^osm_demo_tb: PASS (\d+) checks$", re.M)
MISMATCH = re.compile(r"^MISMATCH (\S+) = ", re.M)

# reset, then per challenge the shift of both chains, a launch of each race
# alone and two traced launches of both
CHAINS = 4 * 4 + 8 * 6
LAUNCH = 4 + 4 + (2 + 8 + 2 + 16 + 2) + 6 + (6 + 2 + 8 + 2 + 16 + 2) + (4 + CHAINS)
CHECKS = (6 + CHAINS) + 256 * ((2 * 8 + CHAINS) + 2 * LAUNCH + 2 * (LAUNCH + 8 + 16))


def bench(folder, **env):
    return subprocess.run(["make", "--no-print-directory", "demo-bench"], cwd=folder, capture_output=True,
                          text=True, env={**os.environ, **env})


def passes(result):
    return result.returncode == 0 and len(PASSED.findall(result.stdout)) == 1


def refused(result, message):
    """The compile step stopped the bench with message, and vvp never ran."""
    assert result.returncode != 0
    assert not re.search(r"^osm_demo_tb: ", result.stdout, re.M)
    assert message in result.stdout, result.stdout + result.stderr


def copy(folder, leave_out=()):
    for name in NEEDED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)
    for name in leave_out:
        (folder / name).unlink()
    return folder


# PATCH FILE

def test_first_line_says_deliberate():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0]


def test_patch_touches_only_the_netlist():
    assert re.findall(r"^\+\+\+ b/(\S+)", PATCH.read_text(), re.M) == ["blocks/demo/osm_demo.v"]


# CLEAN

def test_repository_passes():
    result = bench(ROOT)
    assert passes(result), result.stdout + result.stderr
    assert PASSED.search(result.stdout).group(1) == str(CHECKS)


def test_copy_passes(tmp_path):
    result = bench(copy(tmp_path))
    assert passes(result), result.stdout + result.stderr


# FAULT

def test_swapped_challenge_fails(tmp_path):
    folder = copy(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(folder / PATCH.relative_to(ROOT))],
                             cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    result = bench(folder)
    assert result.returncode != 0
    assert not PASSED.search(result.stdout)

    # 128 challenges with bits 1 and 2 unequal, each with 5 chain reads of 4
    # wrong pins and 2 traced launches on the wrong stage 2 rail
    assert f"osm_demo_tb: FAIL {128 * (5 * 4 + 2 * 2)} of {CHECKS} checks" in result.stdout
    assert set(MISMATCH.findall(result.stdout)) == {"stage1.C", "stage1.C_N", "stage2.C", "stage2.C_N",
                                                     "race_a2", "race_b2"}

    simulated = subprocess.run(["vvp", "-n", "build/demo_bench/osm_demo_tb.vvp"], cwd=folder, capture_output=True,
                               text=True)
    assert simulated.returncode != 0


# MISSING OR GARBLED INPUTS

@pytest.mark.parametrize("cell", ["osm_pufsw_2", "osm_arb_2", "osm_puf8"])
def test_missing_model_fails(tmp_path, cell):
    refused(bench(copy(tmp_path, [f"verilog/{cell}.v"])), f"verilog/{cell}.v: No such file")


def test_truncated_model_fails(tmp_path):
    folder = copy(tmp_path)
    model = folder / "verilog" / "osm_pufsw_2.v"
    text = model.read_text()
    model.write_text(text[:text.index("specify")])
    refused(bench(folder), "syntax error")


def test_missing_bench_fails(tmp_path):
    refused(bench(copy(tmp_path, ["blocks/demo/osm_demo_tb.v"])), "blocks/demo/osm_demo_tb.v: No such file")


@pytest.mark.parametrize("kit", ["nokit", "unset"])
def test_wrong_kit_fails(tmp_path, kit):
    root = str(tmp_path / kit) if kit == "nokit" else ""
    stdcell = f"{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
    refused(bench(copy(tmp_path), PDK_ROOT=root), f"{stdcell}: No such file")


def test_bench_without_pass_line_fails(tmp_path):
    folder = copy(tmp_path)
    source = folder / "blocks" / "demo" / "osm_demo_tb.v"
    text = source.read_text()
    assert text.count('"osm_demo_tb: PASS ') == 1
    source.write_text(text.replace('"osm_demo_tb: PASS ', '"osm_demo_tb: done '))

    result = bench(folder)
    assert result.returncode != 0
    assert re.search(r"^osm_demo_tb: done \d+ checks$", result.stdout, re.M)
    assert not PASSED.search(result.stdout)
