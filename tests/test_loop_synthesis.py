"""Loop synthesis and its netlist check."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "loop_synthesis.py"
sys.path.insert(0, str(ROOT / "scripts"))
import loop_synthesis  # noqa: E402


@pytest.fixture(scope="module")
def synthesis():
    return loop_synthesis.synthesize()


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_pulse_response_matches(synthesis):
    print("sampled CT pulse response against L(z)")
    ntf = synthesis["ntf"]
    a, b = ntf["a"], ntf["b"]
    coefficients = synthesis["coefficients"]
    assert coefficients["k1"] == 1.0
    assert coefficients["k1"] * coefficients["k2"] == pytest.approx(a + b + 1, abs=1e-12)
    assert coefficients["kp"] * coefficients["k1"] == pytest.approx(a + 2, abs=1e-12)
    assert coefficients["k0"] == pytest.approx((a + 2) / 2 - (a + b + 1) / 8, abs=1e-12)
    assert synthesis["pulse_error"] < 1e-9

    # Check that the comparison sees a wrong k0 and a missing delay
    count = 24
    target = loop_synthesis.loop_impulse_response(ntf, count)
    k1, k2, kp, k0 = (coefficients[key] for key in ("k1", "k2", "kp", "k0"))
    wrong_k0 = loop_synthesis.ct_pulse_response(k1, k2, kp, k0 + 0.01, count)
    no_delay = loop_synthesis.ct_pulse_response(k1, k2, kp, k0, count, eld=0.0)
    assert np.max(np.abs(wrong_k0 - target)) > 0.005
    assert np.max(np.abs(no_delay - target)) > 0.05


def test_behavioural_loop_matches_sampled_filter(synthesis):
    print("behavioural loop against the discrete loop filter at nominal RC")
    coefficients = synthesis["coefficients"]
    clocks = 300
    level = 2.37
    run = loop_synthesis.simulate(coefficients, 1.0, clocks, dc_cu=level, initial_code=0)
    codes = run["codes"]
    impulse = loop_synthesis.loop_impulse_response(synthesis["ntf"], clocks)

    # Rebuild the quantizer input from a DC input and the code history
    n = np.arange(clocks)
    k1, k2, kp = coefficients["k1"], coefficients["k2"], coefficients["kp"]
    expected = k1 * k2 * level * n ** 2 / 2 + kp * k1 * level * n
    for index in range(clocks):
        expected[index] -= np.dot(impulse[index:0:-1], codes[:index])
    assert np.max(np.abs(run["q"] - expected)) < 1e-6 * np.max(np.abs(expected))


def test_components(synthesis):
    print("component values at nominal")
    parts = loop_synthesis.components(synthesis["coefficients"])
    weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    ru = 325 * (3010 + 0.247) / weff + 345.8312 / (weff + 0.1558)
    assert parts["Ru"] == pytest.approx(ru, rel=1e-12)
    assert 2.95e6 < parts["Ru"] < 3.05e6
    assert parts["Rin"] == pytest.approx(ru / 15, rel=1e-12)
    assert parts["C1"] == pytest.approx(2 * 0.03 / (ru / 15) / 256e3 / 0.08, rel=1e-12)
    assert parts["v1_ratio"] == pytest.approx(16 / 90, rel=1e-12)
    assert parts["eld_ratio"] == pytest.approx(synthesis["coefficients"]["k0"] * 0.02 / 0.9, rel=1e-12)


def test_printed_peak():
    print("running the script without the sweep")
    result = run_script("--no-sweep")
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"peak gain (\S+)", result.stdout)
    assert match
    assert float(match.group(1)) == pytest.approx(1.5, abs=0.01)
    for key in ("k1", "k2", "kp", "k0"):
        assert re.search(rf"^\s+{key}\s+[-0-9.]+$", result.stdout, re.MULTILINE)


@pytest.mark.parametrize("rc_scale", [0.61, 1.55])
def test_stable(synthesis, rc_scale):
    print(f"behavioural loop at {rc_scale} of nominal RC")
    row, _ = loop_synthesis.check_scale(synthesis["coefficients"], rc_scale)
    print(row)
    assert abs(row["dc_error_cu"]) < loop_synthesis.DC_TRACK_CU
    assert row["sqnr_db"] > 68
    assert row["residue_peak_cu"] <= 8
    assert row["x1_peak_v_side"] <= 0.25
    assert row["y_peak_cu"] <= 25


@pytest.mark.parametrize("rc_scale", [0.61, 1.55])
def test_swing_limits(synthesis, rc_scale):
    print(f"swing limits at {rc_scale} of nominal RC")
    row, failures = loop_synthesis.check_scale(synthesis["coefficients"], rc_scale)
    print(row)
    assert failures == []


def test_unstable_loop_is_caught(synthesis):
    print("behavioural loop at 0.4 of nominal RC")
    _, failures = loop_synthesis.check_scale(synthesis["coefficients"], 0.4)
    assert failures


def check_netlist(loop_filter, residue_array="residue_array_good.spice"):
    return run_script("--no-sweep", "--check-netlist", "--loop-filter", str(CASES / loop_filter),
                      "--residue-array", str(CASES / residue_array))


def test_netlist_right():
    print("netlist check on values at the synthesis")
    result = check_netlist("loop_filter_good.spice")
    print(result.stdout)
    assert result.returncode == 0, result.stdout
    for label in ("C1P", "C1N", "C2P", "RzN", "R2P", "RinP", "RinN", "ELD P", "ELD N"):
        assert re.search(rf"^\s+{label}\s.*ok$", result.stdout, re.MULTILINE), label


def test_netlist_c1_high():
    print("netlist check with C1 five percent high")
    result = check_netlist("loop_filter_c1_high.spice")
    print(result.stdout)
    assert result.returncode == 1
    assert re.search(r"FAIL C1P is \+5\.\d+ % off", result.stdout)
    assert re.search(r"^\s+C2P\s.*ok$", result.stdout, re.MULTILINE)


def test_netlist_garbled():
    print("netlist check on an unreadable width")
    result = check_netlist("loop_filter_garbled.spice")
    print(result.stdout)
    assert result.returncode == 1
    assert "cannot read value 'thirty'" in result.stdout


def test_netlist_missing():
    print("netlist check without the array netlist")
    result = check_netlist("loop_filter_good.spice", "no_such_array.spice")
    assert result.returncode == 1
    assert "no such file" in result.stdout


def test_netlist_wrong_eld(tmp_path):
    print("netlist check with an ELD unit one size up")
    text = (CASES / "residue_array_good.spice").read_text().replace(
        "XCEP_7 TOPP BEP_7 sky130_fd_pr__cap_mim_m3_1 W=2.82", "XCEP_7 TOPP BEP_7 sky130_fd_pr__cap_mim_m3_1 W=2.9")
    assert "W=2.9 " in text
    (tmp_path / "array.spice").write_text(text)
    result = run_script("--no-sweep", "--check-netlist", "--loop-filter", str(CASES / "loop_filter_good.spice"),
                        "--residue-array", str(tmp_path / "array.spice"))
    assert result.returncode == 1
    assert "XCEP_ units differ" in result.stdout


@pytest.mark.parametrize("definition, passes", [("30.1", True), ("{3.01 * 10}", True), ("{side_x}", False)])
def test_netlist_params(tmp_path, definition, passes):
    print(f"netlist check with C1 widths from .param side={definition}")
    text = (CASES / "loop_filter_good.spice").read_text()
    text = text.replace("IBIAS1 IBIAS2\n", f"IBIAS1 IBIAS2\n.param side={definition}\n", 1)
    text = text.replace("W=30.1 L=30.1", "W={side} L=side")
    (tmp_path / "filter.spice").write_text(text)
    result = run_script("--no-sweep", "--check-netlist", "--loop-filter", str(tmp_path / "filter.spice"),
                        "--residue-array", str(CASES / "residue_array_good.spice"))
    print(result.stdout)
    assert (result.returncode == 0) == passes
    if not passes:
        assert "cannot read value 'side_x'" in result.stdout
