"""Decimator benches: reset test, bench against the model, planted fault."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "decimator.sv"
BENCH = ROOT / "rtl" / "tb" / "decimator_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "decimator_reset_tb.sv"
MODEL = ROOT / "model" / "sturdy_model.sv"
FAULT = ROOT / "tests" / "faults" / "comb_stage.patch"


def icarus(tmp_path, top, sources, *plusargs):
    """Build and run one Icarus bench, and return the figures it printed."""
    image = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs],
                         check=True, capture_output=True, text=True, timeout=60)
    figures = {name: int(value) for name, value in
               re.findall(r"^(\w+) = (-?\d+)$", run.stdout, re.MULTILINE)}
    summary = re.search(r"^compared (\d+), mismatches (\d+)", run.stdout, re.MULTILINE)
    if summary:
        figures["compared"], figures["mismatches"] = map(int, summary.groups())
    return figures


def patched_design(tmp_path):
    """Copy the decimator and apply the planted comb fault to the copy."""
    copy = tmp_path / "tree"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(DESIGN, copy / "rtl" / "decimator.sv")
    subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(FAULT)], cwd=copy, check=True,
                   capture_output=True, text=True)
    return copy / "rtl" / "decimator.sv"


# Reset test

def test_reset_leaves_no_unknown_output(tmp_path):
    figures = icarus(tmp_path, "decimator_reset_tb", [DESIGN, RESET_BENCH])
    assert figures["unknown_outputs"] == 0


def test_reset_test_finds_a_register_without_reset(tmp_path):
    text = DESIGN.read_text()
    assert "DATA        <= '0;" in text
    copy = tmp_path / "decimator.sv"
    copy.write_text(text.replace("DATA        <= '0;", ""))
    figures = icarus(tmp_path, "decimator_reset_tb", [copy, RESET_BENCH])
    assert figures["unknown_outputs"] > 0


# Bench around the model

def test_bench_agrees_with_the_decimator(tmp_path):
    assert MODEL.exists(), f"{MODEL} is missing"
    figures = icarus(tmp_path, "decimator_tb", [MODEL, DESIGN, BENCH], "+outputs=100")
    assert figures["compared"] == 100
    assert figures["failures"] == 0


def test_bench_counts_a_short_run(tmp_path):
    assert MODEL.exists(), f"{MODEL} is missing"
    figures = icarus(tmp_path, "decimator_tb", [MODEL, DESIGN, BENCH], "+outputs=40")
    assert figures["mismatches"] == 0
    assert figures["failures"] == 60


def test_bench_catches_the_comb_fault(tmp_path):
    assert MODEL.exists(), f"{MODEL} is missing"
    design = patched_design(tmp_path)
    figures = icarus(tmp_path, "decimator_tb", [MODEL, design, BENCH], "+outputs=40")
    assert figures["mismatches"] >= 30
    assert figures["failures"] > 60


# Bench script

def test_script_fails_without_the_model(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    run = subprocess.run([str(tmp_path / "rtl" / "logic.sh")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "failures =" not in run.stdout
    assert "unknown_outputs =" not in run.stdout
