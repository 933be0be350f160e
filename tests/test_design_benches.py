"""Measurements of the solver and overload benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT.parent / "benches"))
sys.path.insert(0, str(ROOT.parent / "scripts"))
import solver_post  # noqa: E402
from test_measure import (FIGURE, FIRST_EDGE, PERIOD, figures, ideal_codes, run_post,  # noqa: E402
                          split_code, write_run)

OVER_WINDOWS = 49


def overload_codes(wound, target, after_count=50):
    codes = [15] * OVER_WINDOWS + [-15] * wound
    codes += list(ideal_codes(np.full(after_count - wound, target)))
    return codes


def overload_input(after_volts):
    step = (FIRST_EDGE + OVER_WINDOWS) * PERIOD - PERIOD / 2

    def vin(time):
        return np.interp(time, [step - 50e-9, step + 50e-9], [1.08, after_volts])
    return vin


@pytest.mark.parametrize("wound", [3, 11])
def test_recovery_known(tmp_path, wound):
    print(f"overload record with {wound} wound-up clocks after the step")
    codes = overload_codes(wound, 7.5)
    write_run(tmp_path / "overload.dat", [split_code(code) for code in codes], vin=overload_input(0.45))
    result = run_post("overload_post.py", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["recovery_clocks"] == wound
    assert found["overload_mean_c"] == pytest.approx(15.0)
    assert found["final_mean_c"] == pytest.approx(7.5, abs=0.5)


def test_recovery_wrong_level_fails(tmp_path):
    print("codes that settle at half the ideal level never recover")
    codes = overload_codes(3, 3.75)
    write_run(tmp_path / "overload.dat", [split_code(code) for code in codes], vin=overload_input(0.45))
    result = run_post("overload_post.py", tmp_path)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def test_recovery_needs_a_step(tmp_path):
    print("record without an overload step")
    codes = overload_codes(3, 7.5)
    write_run(tmp_path / "overload.dat", [split_code(code) for code in codes],
              vin=lambda time: np.full_like(time, 0.45))
    result = run_post("overload_post.py", tmp_path)
    assert result.returncode != 0
    assert "no overload step" in result.stderr


def solver_codes():
    rng = np.random.default_rng(5)
    return [int(code) for code in 2 * rng.integers(-7, 8, 32) + 1]


def solver_records(tmp_path, changed=(), fine_count=32):
    codes = solver_codes()
    fine = list(codes)
    for window in changed:
        fine[window] = -fine[window]
    write_run(tmp_path / "solver_10n", [split_code(code) for code in codes])
    write_run(tmp_path / "solver_1n", [split_code(code) for code in fine[:fine_count]])
    (tmp_path / "run.log").write_text("Transient analysis time = 151.2\nTransient analysis time = 902.7\n")


@pytest.mark.parametrize("changed", [(), (4,), (0, 29)])
def test_solver_differences(tmp_path, changed):
    print(f"fine run differing in windows {list(changed)}")
    solver_records(tmp_path, changed)
    result = run_post("solver_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["code_differences"] == len(changed)
    assert found["running_difference_cu"] == (0 if not changed else max(
        abs(2 * sum(solver_codes()[window] for window in changed[:k + 1])) for k in range(len(changed))))
    assert found["windows"] == 30
    assert found["late_windows_production"] == 0 and found["late_windows_fine"] == 0
    assert found["time_production_s"] == pytest.approx(151.2)
    assert found["time_fine_s"] == pytest.approx(902.7)


def test_solver_counts_late_windows(tmp_path):
    print("production run with CK1 late in window 12")
    codes = solver_codes()
    write_run(tmp_path / "solver_80n", [split_code(code) for code in codes], late=(12, "ck1"))
    write_run(tmp_path / "solver_1n", [split_code(code) for code in codes])
    (tmp_path / "run.log").write_text("Transient analysis time = 151.2\nTransient analysis time = 902.7\n")
    result = run_post("solver_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["late_windows_production"] == 1 and found["late_windows_fine"] == 0
    assert found["code_differences"] == 0


def test_solver_short_run_fails(tmp_path):
    print("fine run cut short after 29 windows")
    solver_records(tmp_path, fine_count=29)
    result = run_post("solver_post.py", tmp_path)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def test_solver_needs_both_times(tmp_path):
    print("run log with one transient time")
    solver_records(tmp_path)
    (tmp_path / "run.log").write_text("Transient analysis time = 151.2\n")
    result = run_post("solver_post.py", tmp_path)
    assert result.returncode != 0
    assert solver_post.run_times("Transient analysis time = 1\nTransient analysis time = 2\n") == [1.0, 2.0]
