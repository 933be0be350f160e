"""Figure reading and file writing of the block-parameter driver, without ngspice."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "model" / "block_params.py"
sys.path.insert(0, str(ROOT / "model"))
import block_params  # noqa: E402

# A plausible value for every figure, each one distinct
SAMPLE = {
    "rin": 1.997e5, "r2": 5.99e6, "rz": 1.158e6, "c1": 1.465e-11, "c2": 1.2e-11,
    "ota1_a0": 5536.0, "ota1_gbw": 9.81e5, "ota1_offset": -1.2e-3, "ota1_swing": 0.745,
    "ota2_a0": 4783.0, "ota2_gbw": 1.31e6, "ota2_offset": 0.8e-3, "ota2_swing": 0.727,
    **{f"dac_unit_{index}": 1.50e-7 + index * 1e-11 for index in range(15)},
    "dac_offset": -2.5e-11, "d1eff": 0.1599, "k0": 7.40e-3,
    "coarse_high": 0.0514, "coarse_low": -0.0521,
    **{f"flash_{index}": (index - 3) * 0.0386 + 1e-4 for index in range(7)},
    "noise_input_uvrms": 14.67, "noise_density": 3.29e-7,
}


def deck_log(expected, skip=(), replace=None):
    """An ngspice log that prints the expected figures as print and meas do."""
    lines = ["Note: Compatibility modes selected: hs a", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name in expected:
        if name in skip:
            continue
        value = (replace or {}).get(name, f"{SAMPLE[name]:.10e}")
        lines.append(f"{name} = {value}")
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def expected_of(deck):
    return dict(block_params.SIMULATIONS)[deck]


# Figure reading

def test_complete_record_reads_every_figure():
    for deck, expected in block_params.SIMULATIONS:
        print(f"reading {deck}")
        figures = block_params.read_figures(deck_log(expected), expected)
        assert figures == pytest.approx({name: SAMPLE[name] for name in expected}, rel=1e-9)


def test_meas_layout_and_plot_prefix_are_read():
    text = "pole1               =  1.772679e+02\nop1.ota1_offset = -1.2e-03\nota1_offset = -1.3e-03\n"
    assert block_params.read_figures(text, ["pole1"]) == {"pole1": pytest.approx(177.2679)}
    assert block_params.read_figures(text, ["ota1_offset"]) == {"ota1_offset": pytest.approx(-1.3e-3)}


def test_missing_figure_fails():
    expected = expected_of("residue")
    with pytest.raises(block_params.DeckError, match="no figure k0"):
        block_params.read_figures(deck_log(expected, skip={"k0"}), expected)


def test_withheld_reason_is_given():
    expected = expected_of("noise")
    text = deck_log(expected, skip={"noise_input_uvrms"}) + "noise_input_uvrms withheld: an OTA output is more than 50 mV from VCM\n"
    with pytest.raises(block_params.DeckError, match="50 mV from VCM"):
        block_params.read_figures(text, expected)


@pytest.mark.parametrize("garbled", ["1.2.3e-07", "failed", "", "nan", "inf", "-inf"])
def test_garbled_figure_fails(garbled):
    expected = expected_of("dac")
    text = deck_log(expected, replace={"dac_unit_7": garbled})
    with pytest.raises(block_params.DeckError, match="dac_unit_7"):
        block_params.read_figures(text, expected)


def test_garbled_earlier_print_fails():
    expected = expected_of("passives")
    text = "rin = nan\n" + deck_log(expected)
    with pytest.raises(block_params.DeckError, match="rin"):
        block_params.read_figures(text, expected)


@pytest.mark.parametrize("name", ["rin", "ota2_gbw", "dac_unit_3", "k0", "noise_density"])
def test_sign_of_a_positive_quantity_is_checked(name):
    expected = next(figures for _, figures in block_params.SIMULATIONS if name in figures)
    text = deck_log(expected, replace={name: f"{-SAMPLE[name]:.6e}"})
    with pytest.raises(block_params.DeckError, match="must be positive"):
        block_params.read_figures(text, expected)


def test_signed_quantities_may_be_negative():
    expected = expected_of("thresholds")
    figures = block_params.read_figures(deck_log(expected), expected)
    assert figures["coarse_low"] < 0 and figures["flash_0"] < 0


@pytest.mark.parametrize("line", [
    "Error: RHS \"(set[index] - clear[index])/2\" invalid",
    "Warning from checkvalid: vector gain1 is not available or has zero length.",
    "meas tran eld_before1 find residue at=1.98e-06 failed!",
    "Error on line 12 : xfoo a b c nosuchcell",
    "Timestep too small; initial timepoint: trouble with node xota1.d1p",
])
def test_ngspice_error_voids_the_deck(line):
    expected = expected_of("residue")
    with pytest.raises(block_params.DeckError, match="ngspice reported"):
        block_params.read_figures(line + "\n" + deck_log(expected), expected)


# Deck composition and copied devices

def test_run_deck_has_title_models_cells_and_whole_paths():
    text = "Some deck title\n\n.include spice/flash.spice\n.include /abs/other.spice\nr1 a 0 1k\n.end\n"
    deck = block_params.compose_deck(text, "/run/header.spice", "/run/cells.spice", "tt, 27 C")
    lines = deck.splitlines()
    assert lines[0] == "Some deck title at tt, 27 C"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert f".include {ROOT / 'spice' / 'flash.spice'}" in lines
    assert ".include /abs/other.spice" in lines
    assert lines[-1] == ".end"


def test_project_decks_copy_the_loop_filter():
    source = (ROOT / "spice" / "loop_filter.spice").read_text()
    for deck in ("passives", "ota", "swing"):
        print(f"checking {deck}")
        text = (ROOT / "model" / "decks" / f"{deck}.sp").read_text()
        assert block_params.check_copies(text, source) == []
        assert block_params.devices(text), f"{deck} copies no loop filter device"


def test_changed_unit_side_is_caught():
    source = (ROOT / "spice" / "loop_filter.spice").read_text()
    text = (ROOT / "model" / "decks" / "passives.sp").read_text()
    problems = block_params.check_copies(text.replace("c1_unit_side=30.109", "c1_unit_side=31"), source)
    assert any("XC1P_0" in problem for problem in problems)


def test_extra_unit_is_caught():
    source = (ROOT / "spice" / "loop_filter.spice").read_text()
    text = (ROOT / "model" / "decks" / "passives.sp").read_text()
    fewer = "\n".join(line for line in source.splitlines() if not line.startswith("XC2N_7 "))
    assert any("XC2N_7" in problem for problem in block_params.check_copies(text, fewer))


def test_dropped_unit_is_caught():
    source = (ROOT / "spice" / "loop_filter.spice").read_text()
    text = (ROOT / "model" / "decks" / "passives.sp").read_text()
    shorter = "\n".join(line for line in text.splitlines() if not line.startswith("XRINN_14 "))
    assert any("XRINN_14" in problem for problem in block_params.check_copies(shorter, source))


# Whole driver with a stand-in for ngspice

FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
from pathlib import Path
deck = Path(sys.argv[-1]).stem.removeprefix("params_")
sys.stdout.write(Path(os.environ["FAKE_LOGS"], deck + ".log").read_text())
"""


def run_driver(tmp_path, logs):
    """Run the driver on canned logs, over a parameter file left by an earlier run."""
    tools, runs, outputs = tmp_path / "bin", tmp_path / "run", tmp_path / "logs"
    for folder in (tools, runs, outputs):
        folder.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    for deck, text in logs.items():
        (outputs / f"{deck}.log").write_text(text)
    (runs / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n.param vref=0.9\n")
    (runs / "cells.spice").write_text("* cells\n")
    (runs / "model_params.txt").write_text("rin 1\n")
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", FAKE_LOGS=str(outputs),
                       SIGNOFF_HEADER=str(runs / "header.spice"), SIGNOFF_NETLIST=str(runs / "cells.spice"),
                       SIGNOFF_DIR=str(runs), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8", SIGNOFF_SEED="")
    done = subprocess.run([sys.executable, str(DRIVER)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(done.stdout)
    return done, runs / "model_params.txt"


def test_complete_record_gives_the_file(tmp_path):
    logs = {deck: deck_log(expected) for deck, expected in block_params.SIMULATIONS}
    done, written = run_driver(tmp_path, logs)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split() for line in written.read_text().splitlines() if line and not line.startswith("#")]
    assert [row[0] for row in rows] == block_params.ORDER
    assert all(len(row) == 2 for row in rows)
    values = {name: float(value) for name, value in rows}
    assert values == pytest.approx({**SAMPLE, "vref": 0.9, "clock_hz": 256e3}, rel=1e-8)
    assert "rin = 199700" in done.stdout
    assert "# corner tt, 27 C, 1.8 V, seed none" in written.read_text()


def test_missing_figure_writes_no_file(tmp_path):
    logs = {deck: deck_log(expected) for deck, expected in block_params.SIMULATIONS}
    logs["swing"] = deck_log(expected_of("swing"), skip={"ota2_swing"}) + "ota2_swing withheld: the gain holds at 1.2 V\n"
    done, written = run_driver(tmp_path, logs)
    assert done.returncode == 1
    assert not written.exists()
    assert "swing: no figure ota2_swing (ota2_swing withheld: the gain holds at 1.2 V)" in done.stdout


def test_garbled_figure_writes_no_file(tmp_path):
    logs = {deck: deck_log(expected) for deck, expected in block_params.SIMULATIONS}
    logs["thresholds"] = deck_log(expected_of("thresholds"), replace={"flash_4": "3.8e-02.1"})
    done, written = run_driver(tmp_path, logs)
    assert done.returncode == 1
    assert not written.exists()
    assert "flash_4" in done.stdout


def test_missing_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(DRIVER)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=30)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stdout
