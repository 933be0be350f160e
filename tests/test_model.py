"""Real-number model, its runner and its use in the dc testbench."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import run_model  # noqa: E402
import spectrum  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"
SOURCES = [ROOT / "model" / "sturdy_model.sv", ROOT / "model" / "model_tb.sv"]

# Normal swing of both integrator outputs, differential (0.25 V a side)
NORMAL_SWING_V = 0.5
RECOVERY_CLOCKS = 20

@pytest.fixture(scope="module")
def nominal():
    return run_model.read_parameters(NOMINAL)


def test_model_is_built():
    print(f"model binary at {run_model.BINARY}")
    assert run_model.BINARY.is_file(), "run make before the tests"


@pytest.mark.parametrize("dc_input", [0.55, -0.55, 0.0])
def test_dc_mean_code(tmp_path, nominal, dc_input):
    print(f"model at {dc_input:+} of half FS, mean of the last 64 of 99 clocks")
    codes = run_model.run(nominal, 99, tmp_path / "codes.txt", dc=dc_input, noise=False)
    mean = np.mean(codes[-64:])
    print(f"  mean code {mean:+.4f} against {15 * dc_input:+.4f}")
    assert mean == pytest.approx(15 * dc_input, abs=0.15)


def test_reset_code(tmp_path, nominal):
    print("the first code after reset follows c = -1 held through reset")
    codes = run_model.run(nominal, 4, tmp_path / "codes.txt", dc=0.0, noise=False)
    assert np.all(np.abs(codes) <= 3)


def test_rc_scale_keeps_signal_level(tmp_path, nominal):
    print("in-band gain does not move with the integrator RC")
    for rc_scale in (0.61, 1.0, 1.55):
        codes = run_model.run(nominal, 1024 + 8192, tmp_path / "codes.txt", amplitude=10 ** (-3 / 20),
                              rc_scale=rc_scale, noise=False)
        tone = spectrum.measure_tone(codes[1024:], 1e3)
        print(f"  RC x {rc_scale}: signal {tone['signal_dbfs']:.3f} dBFS, SNDR {tone['sndr_db']:.1f} dB")
        assert tone["signal_dbfs"] == pytest.approx(-3.0, abs=0.15)
        assert tone["sndr_db"] > 74.0


def test_dac_weights_reach_sndr(tmp_path, nominal):
    print("one HI element 2% heavier than the others lowers the SNDR; all 5.5 times heavy breaks the loop")
    clocks = 1024 + 8192
    nominal = dict(nominal, noise_input_uvrms=15.0)
    base = spectrum.measure_tone(run_model.run(nominal, clocks, tmp_path / "a.txt",
                                               amplitude=10 ** (-3 / 20))[1024:], 1e3)
    heavy = dict(nominal, dac_unit_0=nominal["dac_unit_0"] * 1.02)
    one = spectrum.measure_tone(run_model.run(heavy, clocks, tmp_path / "b.txt",
                                              amplitude=10 ** (-3 / 20))[1024:], 1e3)
    scaled = dict(nominal, **{f"dac_unit_{k}": nominal[f"dac_unit_{k}"] * 5.5 for k in range(15)})
    broken = spectrum.measure_tone(run_model.run(scaled, clocks, tmp_path / "c.txt",
                                                 amplitude=10 ** (-3 / 20))[1024:], 1e3)
    print(f"  SNDR {base['sndr_db']:.1f} dB, one element +2%: {one['sndr_db']:.1f} dB, "
          f"every element x5.5: {broken['sndr_db']:.1f} dB")
    assert one["sndr_db"] < base["sndr_db"] - 6.0
    assert broken["sndr_db"] < 68.0


def test_noise_lowers_sndr_as_sized(tmp_path, nominal):
    print("input noise of 100 uVrms in band sets the SNDR near its own figure")
    noisy = dict(nominal, noise_input_uvrms=100.0)
    codes = run_model.run(noisy, 1024 + 32768, tmp_path / "codes.txt", amplitude=10 ** (-3 / 20))
    tone = spectrum.measure_tone(codes[1024:], 1e3)
    expected = 20 * np.log10(0.9 * 10 ** (-3 / 20) / np.sqrt(2) / 100e-6)
    print(f"  SNDR {tone['sndr_db']:.2f} dB against {expected:.2f} dB from the noise alone")
    assert tone["sndr_db"] == pytest.approx(expected, abs=1.5)


def recovery_clocks(folder, values, x1_start, y_start, dc_input):
    """Clocks until both integrators stay within their normal swing."""
    states = folder / "states.txt"
    run_model.run(values, 60, folder / "codes.txt", dc=dc_input, reset_clocks=0, noise=False,
                  extra=[f"+x1_start={x1_start}", f"+y_start={y_start}", f"+states={states}"])
    trace = np.loadtxt(states)
    assert trace.shape == (60, 2)
    outside = np.flatnonzero(np.abs(trace).max(axis=1) > NORMAL_SWING_V)
    return int(outside[-1]) + 1 if len(outside) else 0


def test_recovery_measure(tmp_path, nominal):
    print("a start at the rails is outside the normal swing; a start from zero is not")
    assert recovery_clocks(tmp_path, nominal, 1, -1, 0.0) > 5
    assert recovery_clocks(tmp_path, nominal, 0, 0, 0.0) == 0


@pytest.mark.xfail(strict=True, reason="listed miss: the loop takes up to 25 clocks to bring both "
                   "integrators back from their rails (model_recovery in signoff/pending)")
def test_recovery_from_rails(tmp_path, nominal):
    worst = 0
    for x1_start in (-1, 1):
        for y_start in (-1, 1):
            for dc_input in (0.0, 0.5, -0.5):
                clocks = recovery_clocks(tmp_path, nominal, x1_start, y_start, dc_input)
                print(f"x1 at rail {x1_start:+}, y at rail {y_start:+}, input {dc_input:+} of half FS: "
                      f"both within {NORMAL_SWING_V} V from clock {clocks}")
                worst = max(worst, clocks)
    print(f"worst recovery {worst} clocks, limit {RECOVERY_CLOCKS}")
    assert worst <= RECOVERY_CLOCKS


def test_icarus_gives_the_same_codes(tmp_path):
    print("Icarus runs the same source and gives the same codes as Verilator")
    assert shutil.which("iverilog"), "iverilog not found"
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in SOURCES], check=True)
    values = run_model.read_parameters(NOMINAL)
    plusargs = run_model.model_plusargs(dict(values, noise_input_uvrms=20.0))
    common = ["+clocks=300", "+amplitude=0.7", "+seed=5"] + plusargs
    subprocess.run(["vvp", "-n", str(binary), f"+codes={tmp_path / 'icarus.txt'}"] + common, check=True,
                   capture_output=True)
    subprocess.run([str(run_model.BINARY), f"+codes={tmp_path / 'verilator.txt'}"] + common, check=True,
                   capture_output=True)
    icarus, _ = spectrum.read_codes(tmp_path / "icarus.txt")
    verilator, _ = spectrum.read_codes(tmp_path / "verilator.txt")
    assert len(icarus) == 300
    assert np.array_equal(icarus, verilator)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("rz 1.162406e6\n", ""), "missing rz"),
    (lambda text: text + "rz 1e6\n", "rz given twice"),
    (lambda text: text.replace("c1 14.6468e-12", "c1 14.6468p"), "not a number"),
    (lambda text: text + "gain 3\n", "unknown parameter gain"),
    (lambda text: text.replace("ota1_a0 5500", "ota1_a0 5500 60"), "expected 'name value'"),
    (lambda text: text.replace("c2 12.0344e-12", "c2 nan"), "not finite"),
    (lambda text: text.replace("dac_unit_4 1.49985e-7", "dac_unit_4 -1.49985e-7"), "must be positive"),
])
def test_bad_parameter_file(tmp_path, edit, message):
    print(f"parameter file with {message}")
    path = tmp_path / "params.txt"
    path.write_text(edit(NOMINAL.read_text()))
    with pytest.raises(run_model.ModelError, match=message):
        run_model.read_parameters(path)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(run_model.ModelError, match="no such parameter file"):
        run_model.read_parameters(tmp_path / "absent.txt")


def test_model_refuses_missing_plusargs(tmp_path):
    print("the model stops when a required parameter is absent")
    result = subprocess.run([str(run_model.BINARY), "+clocks=5", "+require_parameters", "+rin=2e5"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "parameter rz is missing" in result.stdout + result.stderr
