"""Measurement code of the whole-modulator benches."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

PERIOD = 1.0 / 256e3
EDGE = 2e-9
LATCH_DELAY = 10e-9
RELEASE_EDGE = 2
FIRST_EDGE = RELEASE_EDGE + 1
TAIL = 0.3
RESET_CODE = (0, -1)
PHASE_DELAYS = {"eld": 43e-9, "ck1": 128e-9, "v1en": 213e-9, "ck2": 472e-9}
GUARD_LEAD = 5e-9
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.]", re.MULTILINE)


# Synthetic waveforms

def split_code(code):
    coarse = int(np.clip(round(code / 8), -1, 1))
    return coarse, code - 8 * coarse


def ideal_codes(values):
    """Second-order error-feedback quantizer onto the odd codes."""
    codes = []
    previous, older = 0.0, 0.0
    for value in values:
        target = value - 2.0 * previous + older
        code = int(np.clip(2 * math.floor(target / 2) + 1, -15, 15))
        older, previous = previous, code - target
        codes.append(code)
    return np.array(codes)


def window_edges(count):
    return (FIRST_EDGE + np.arange(count + 1)) * PERIOD


def ramp_points(centre, before, after):
    return [(centre - EDGE / 2, before), (centre + EDGE / 2, after)]


def piecewise(points, initial):
    times = [0.0]
    values = [initial]
    for time, value in points:
        times.append(time)
        values.append(value)
    return np.array(times), np.array(values)


def write_run(path, pairs, vin=None, ivdd=None, ivref=None, vdd=1.8, release_offset=0.0,
              partial=(1, 7), drop=None, seed=7, flip=None, late=None):
    """Write a wrdata file whose DAC window n holds the (V1, V2) pair pairs[n].

    flip = (window, bit, delay) toggles that bit delay seconds after the window opens and holds
    the wrong level until the next fall, as a solver artefact in a latch would.
    late = (window, phase) raises the step guard's level for that phase edge only after the edge.
    """
    count = len(pairs)
    end = (FIRST_EDGE + count + TAIL) * PERIOD
    rng = np.random.default_rng(seed)

    # Build the time grid
    clocks = int(math.ceil(end / PERIOD)) + 1
    grid = [np.linspace(0.0, end, 4 * clocks + 1)]
    for k in range(clocks):
        offsets = np.sort(rng.uniform(0.0, PERIOD, 14))
        grid.append(k * PERIOD + offsets)
        for centre in (k * PERIOD, (k + 0.5) * PERIOD, k * PERIOD + LATCH_DELAY):
            grid.append(centre + np.array([-EDGE / 2, 0.0, EDGE / 2]))
        grid.append(k * PERIOD + PERIOD / 4 + np.linspace(-10e-9, 10e-9, 41))
        for delay in PHASE_DELAYS.values():
            centre = (k + 0.5) * PERIOD + delay
            grid.append(centre + np.array([-GUARD_LEAD - 1e-9, -GUARD_LEAD, -EDGE / 2, 0.0, EDGE / 2,
                                           GUARD_LEAD, GUARD_LEAD + 1e-9]))
    grid.append(RELEASE_EDGE * PERIOD + release_offset + np.array([-EDGE / 2, EDGE / 2]))
    if flip:
        grid.append(window_edges(count)[flip[0]] + flip[2] + np.array([-EDGE / 2, 0.0, EDGE / 2]))
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0.0) & (time <= end)]

    # Clock falls at every multiple of the period and rises half a period later
    clk_points = []
    for k in range(1, clocks + 1):
        clk_points += ramp_points((k - 0.5) * PERIOD, 0.0, vdd)
        clk_points += ramp_points(k * PERIOD, vdd, 0.0)
    columns = {"time": time, "clk": np.interp(time, *piecewise(clk_points, 0.0))}
    release = ramp_points(RELEASE_EDGE * PERIOD + release_offset, 0.0, vdd)
    columns["rst_n"] = np.interp(time, *piecewise(release, 0.0))

    # Latch the bits after each falling edge
    sequence = [RESET_CODE] + list(pairs) + [partial]
    starts = [0.0] + list(window_edges(count) + LATCH_DELAY)
    levels = {name: [] for name in ("hi", "lo") + measure.FLASH_BITS}
    for coarse, flash in sequence:
        ones = (flash + 7) // 2
        levels["hi"].append(vdd if coarse == 1 else 0.0)
        levels["lo"].append(vdd if coarse == -1 else 0.0)
        for k, name in enumerate(measure.FLASH_BITS):
            levels[name].append(vdd if k < ones else 0.0)
    for name, values in levels.items():
        points = []
        for index, (start, before, after) in enumerate(zip(starts[1:], values[:-1], values[1:])):
            if flip and flip[1] == name and index == flip[0] + 1:
                flipped = window_edges(count)[flip[0]] + flip[2]
                points += ramp_points(flipped, before, vdd - before)
                before = vdd - before
            points += ramp_points(start, before, after)
        columns[name] = np.interp(time, *piecewise(points, values[0]))

    # Phases rise after each CLK rise and fall with CLK; the guard's level is fine around each rise
    window_points = []
    for name, delay in PHASE_DELAYS.items():
        points = []
        for k in range(1, clocks + 1):
            rise = (k - 0.5) * PERIOD + delay
            points += ramp_points(rise, 0.0, vdd) + ramp_points(k * PERIOD, vdd, 0.0)
            fine = 1.0 if name in ("ck1", "ck2") else 0.75
            opens = rise + GUARD_LEAD if late == (k - 1 - FIRST_EDGE, name) else rise - GUARD_LEAD
            window_points.append((opens, fine, rise + GUARD_LEAD))
        columns[name] = np.interp(time, *piecewise(points, 0.0))
    level = np.zeros_like(time)
    for opens, fine, shuts in window_points:
        level = np.maximum(level, np.interp(time, [opens - 1e-9, opens, shuts, shuts + 1e-9], [0.0, fine, fine, 0.0],
                                            left=0.0, right=0.0))
    columns["window"] = level

    columns["vin"] = vin(time) if vin else np.zeros_like(time)
    columns["ivdd"] = ivdd(time) if ivdd else np.full_like(time, 10e-6)
    columns["ivref"] = ivref(time) if ivref else np.full_like(time, -2e-6)

    names = [name for name in measure.COLUMNS if name != drop]
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in table:
            handle.write(" " + "".join(f"{value:.8e}  " for value in row) + "\n")
    return path


def step_at_window(boundary, before, after):
    """A level that changes at the start of window boundary, with a real edge."""
    centre = (FIRST_EDGE + boundary) * PERIOD

    def level(time):
        return np.interp(time, [centre - EDGE / 2, centre + EDGE / 2], [before, after])
    return level


MODEL_PARAMETERS = ROOT / "tests" / "cases" / "model_params_nominal.txt"


def run_post(script, folder, dc_input=None, extra=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    if dc_input is not None:
        env["SIGNOFF_DC_INPUT"] = f"{dc_input}"
    if extra is None:
        extra = ["--model-parameters", str(MODEL_PARAMETERS)] if script == "dc_post.py" else []
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)] + extra, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


# Sine reference

AMPLITUDE_V = 0.9 * 10 ** (-3 / 20)
OMEGA = 2 * math.pi * 1e3
SINE_WINDOWS = 256


def sine(time):
    return AMPLITUDE_V * np.sin(OMEGA * (time - RELEASE_EDGE * PERIOD))


def sine_window_means(count):
    """Exact mean of the sine over each window, in cu, for windows -1 .. count."""
    edges = (FIRST_EDGE - 1 + np.arange(count + 3)) * PERIOD - RELEASE_EDGE * PERIOD
    means = AMPLITUDE_V * (np.cos(OMEGA * edges[:-1]) - np.cos(OMEGA * edges[1:])) / (OMEGA * PERIOD)
    return means / measure.INPUT_V_PER_CU


def cic3(values, ratio=32):
    """sinc3 at every clock by cascaded integrators and combs, from the first whole output."""
    stage = np.asarray(values, dtype=float)
    for _ in range(3):
        stage = np.cumsum(stage)
    for _ in range(3):
        stage = stage - np.concatenate((np.zeros(ratio), stage[:-ratio]))
    return stage[3 * (ratio - 1):] / ratio ** 3


def sine_pairs(shift):
    means = sine_window_means(SINE_WINDOWS)
    codes = ideal_codes(means)
    chosen = codes[1 + shift:1 + shift + SINE_WINDOWS]
    return [split_code(code) for code in chosen], means[1:1 + SINE_WINDOWS], chosen


# Tests

@pytest.mark.parametrize("release_offset", [-1e-9, 0.0, 1e-9])
def test_codes_read_back(tmp_path, release_offset):
    print(f"reading 80 known codes, release {release_offset * 1e9:+.0f} ns off the clock edge")
    rng = np.random.default_rng(3)
    codes = 2 * rng.integers(-7, 8, 80) + 1
    pairs = [split_code(code) for code in codes]
    path = write_run(tmp_path / "codes.dat", pairs, release_offset=release_offset, vdd=1.62)
    windows = measure.code_windows(measure.read_wrdata(path))
    assert len(windows["codes"]) == len(codes)
    assert np.array_equal(windows["codes"], codes)
    assert np.array_equal(windows["v1"], [pair[0] for pair in pairs])
    assert np.array_equal(windows["v2"], [pair[1] for pair in pairs])
    assert windows["starts"][0] == pytest.approx(FIRST_EDGE * PERIOD, abs=1e-10)


def test_codes_command(tmp_path):
    print("printing codes clock by clock")
    pairs = [(1, 7), (-1, -7), (0, 1), (0, -3), (1, -5)]
    path = write_run(tmp_path / "codes.dat", pairs)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "codes", str(path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if re.match(r"^\s*\d+\s", line)]
    assert [int(row[4]) for row in rows] == [15, -15, 1, -3, 3]
    assert [int(row[2]) for row in rows] == [1, -1, 0, 0, 1]


def test_sinc3_kernel():
    print("checking the sinc3 kernel and its output positions")
    kernel = measure.sinc3_kernel()
    assert len(kernel) == 94
    assert kernel.sum() == pytest.approx(1.0, abs=1e-12)
    _, positions = measure.sinc3_filter(np.zeros(256))
    assert positions[0] == 93 and positions[-1] == 255 and len(positions) == 163
    assert len(measure.sinc3_filter(np.zeros(93))[1]) == 0

    print("a unit step reaches the sinc3 output whole after 94 clocks")
    filtered, positions = measure.sinc3_filter(np.concatenate((np.zeros(100), np.ones(100))))
    assert filtered[positions == 193][0] == pytest.approx(1.0, abs=1e-12)
    assert filtered[positions == 99][0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("shift", [0, -1, 1])
def test_sine_tracking(tmp_path, shift):
    print(f"sine at -3 dBFS, codes shifted by {shift} clock(s)")
    pairs, means, codes = sine_pairs(shift)
    write_run(tmp_path / "sine.dat", pairs, vin=sine)
    result = run_post("sine_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["clocks"] == SINE_WINDOWS
    assert found["track_outputs"] == SINE_WINDOWS - 93

    # Reference from the exact window means through an independent CIC
    difference = cic3(codes - means)
    expected = 100 * np.max(np.abs(difference)) / 30
    assert found["track_error_pct"] == pytest.approx(expected, abs=0.01)
    if shift == 0:
        assert found["track_error_pct"] < 0.2
    else:
        assert 0.7 < found["track_error_pct"] < 0.95


@pytest.mark.parametrize("early_cu, late_cu, expected", [
    (0.15, -0.3, 1.0),
    (-0.3, 0.15, 1.0),
    (0.3, -0.15, 1.0),
    (-0.15, 0.3, 1.0),
])
def test_track_worst_of_both_halves(tmp_path, early_cu, late_cu, expected):
    print(f"code minus input {early_cu:+} cu early and {late_cu:+} cu late")
    early_code, late_code = 3, -5
    pairs = [split_code(early_code)] * 128 + [split_code(late_code)] * 128
    volts = step_at_window(128, (early_code - early_cu) * 0.06, (late_code - late_cu) * 0.06)
    write_run(tmp_path / "sine.dat", pairs, vin=volts)
    result = run_post("sine_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["track_error_pct"] == pytest.approx(expected, abs=1e-3)


DC_PATTERN = [(1, 3) if k % 8 in (1, 2, 4, 6, 7) else (0, 5) for k in range(64)]


def dc_pairs():
    # Window 35 and the partial window after the last edge must never be counted
    return [(-1, -7)] * 36 + DC_PATTERN


def dc_supply():
    spike_peak, spike_base = 40e-6, 20e-9

    def ivdd(time):
        base = step_at_window(36, 30e-6, 9e-6)(time)
        phase = np.mod(time - PERIOD / 4, PERIOD)
        distance = np.minimum(phase, PERIOD - phase)
        return base + spike_peak * np.clip(1 - distance / (spike_base / 2), 0, None)

    expected_ivdd = 9e-6 + 0.5 * spike_peak * spike_base / PERIOD
    return ivdd, step_at_window(36, -8e-6, -2.5e-6), expected_ivdd


@pytest.mark.parametrize("dc_input", [0.55, -0.55])
def test_dc_figures(tmp_path, dc_input):
    print(f"dc figures at {dc_input:+} of half FS")
    ivdd, ivref, expected_ivdd = dc_supply()
    write_run(tmp_path / "dc.dat", dc_pairs(), ivdd=ivdd, ivref=ivref, partial=(-1, -7))
    result = run_post("dc_post.py", tmp_path, dc_input)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    coarse = [pair[0] for pair in DC_PATTERN]
    flash = [pair[1] for pair in DC_PATTERN]
    mean_c = 8 * np.mean(coarse) + np.mean(flash)
    assert found["mean_v1"] == pytest.approx(np.mean(coarse), abs=1e-4)
    assert found["mean_v2"] == pytest.approx(np.mean(flash), abs=1e-4)
    assert found["mean_c"] == pytest.approx(mean_c, abs=1e-4)
    assert found["code_error_pct"] == pytest.approx(100 * abs(mean_c - 15 * dc_input) / 30, abs=1e-3)
    assert found["analog_uw"] == pytest.approx(1e6 * 1.8 * (expected_ivdd + 2.5e-6), abs=2e-3)


def test_dc_input_from_argument(tmp_path):
    print("dc input given on the command line")
    write_run(tmp_path / "dc.dat", dc_pairs())
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "dc_post.py"), str(tmp_path),
                             "--dc-input", "0.3", "--model-parameters", str(MODEL_PARAMETERS)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    mean_c = 8 * 5 / 8 + (5 * 3 + 3 * 5) / 8
    assert figures(result.stdout)["code_error_pct"] == pytest.approx(100 * abs(mean_c - 4.5) / 30, abs=1e-3)


def test_dc_needs_99_windows(tmp_path):
    print("dc run cut short after 98 windows")
    write_run(tmp_path / "dc.dat", dc_pairs()[-98:])
    result = run_post("dc_post.py", tmp_path, 0.0)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert "98 DAC windows" in result.stderr

    print("the same run with all 99 windows")
    write_run(tmp_path / "dc.dat", dc_pairs()[-99:])
    result = run_post("dc_post.py", tmp_path, 0.0)
    assert result.returncode == 0, result.stderr


# Latched bits that move inside their DAC window

@pytest.mark.parametrize("window, bit, delay, level", [
    (40, "t6", 0.5 * PERIOD, "rising"),
    (80, "hi", 0.5 * PERIOD, "falling"),
    (80, "t3", 0.2 * PERIOD, "falling"),
    (44, "hi", 0.8 * PERIOD, "rising"),
])
def test_flip_voids_dc_run(tmp_path, window, bit, delay, level):
    print(f"{bit} {level} at {delay * 1e6:.2f} us into DAC window {window}")
    pairs = dc_pairs()
    coarse, flash = pairs[window]
    high = coarse == 1 if bit == "hi" else int(bit[1]) < (flash + 7) // 2
    assert high == (level == "falling")
    write_run(tmp_path / "dc.dat", pairs, flip=(window, bit, delay))
    result = run_post("dc_post.py", tmp_path, 0.0)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert figures(result.stdout) == {"code_flips": 1.0, "late_windows": 0.0}
    assert f"{bit} changed" in result.stderr

    print("the same record without the flip")
    write_run(tmp_path / "dc.dat", pairs)
    result = run_post("dc_post.py", tmp_path, 0.0)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code_flips"] == 0


def test_flip_window_and_guard(tmp_path):
    print("flips at the edges of the checked part of a window")
    pairs = dc_pairs()
    for delay, expected in [(5e-9, 0), (measure.LATCH_SETTLE + 5e-9, 1), (PERIOD - 5e-9, 1)]:
        path = write_run(tmp_path / "dc.dat", pairs, flip=(60, "t0", delay))
        data = measure.read_wrdata(path)
        flips = measure.code_flips(data, measure.code_windows(data))
        print(f"  {delay * 1e9:.0f} ns after the fall: {len(flips)} flip(s)")
        assert len(flips) == expected
        if expected:
            assert flips[0][:2] == (60, "t0")


def test_flip_voids_sine_run(tmp_path):
    print("sine run with a flash bit flipped in window 200")
    pairs = sine_pairs(0)[0]
    write_run(tmp_path / "sine.dat", pairs, vin=sine, flip=(200, "t6", 0.5 * PERIOD))
    result = run_post("sine_post.py", tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {"code_flips": 1.0, "late_windows": 0.0}


# Phase edges that arrive before the step guard's window is fine

@pytest.mark.parametrize("window, phase", [(50, "ck2"), (70, "eld"), (41, "ck1"), (90, "v1en")])
def test_late_window_voids_dc_run(tmp_path, window, phase):
    print(f"{phase} rises before its fine window in DAC window {window}")
    write_run(tmp_path / "dc.dat", dc_pairs(), late=(window, phase))
    result = run_post("dc_post.py", tmp_path, 0.0)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert figures(result.stdout) == {"code_flips": 0.0, "late_windows": 1.0}
    assert f"{phase} rose" in result.stderr
    assert f"(DAC window {window})" in result.stderr

    print("the same record with every window fine in time")
    write_run(tmp_path / "dc.dat", dc_pairs())
    result = run_post("dc_post.py", tmp_path, 0.0)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["late_windows"] == 0


@pytest.mark.parametrize("phase, level, late", [
    ("eld", 0.75, 0), ("eld", 0.5, 1), ("ck2", 1.0, 0), ("ck2", 0.875, 0), ("ck2", 0.75, 1),
    ("ck1", 0.875, 0), ("ck1", 0.75, 1),
])
def test_late_window_levels(phase, level, late):
    print(f"{phase} edge with the guard at level {level}")
    time = np.array([0.0, 1e-6, 2e-6, 2.001e-6, 3e-6])
    edge = np.array([0.0, 0.0, 0.0, 1.8, 1.8])
    data = {"time": time, "window": np.array([0.0, 0.0, level, level, 0.0])}
    for name in measure.PHASES:
        data[name] = edge if name == phase else np.zeros_like(time)
    windows = {"starts": np.array([0.0]), "threshold": 0.9}
    found = measure.late_windows(data, windows)
    assert len(found) == late
    if late:
        assert found[0][:2] == (0, phase)


def test_late_window_sine_run(tmp_path):
    print("sine run with CK2 late in window 120")
    write_run(tmp_path / "sine.dat", sine_pairs(0)[0], vin=sine, late=(120, "ck2"))
    result = run_post("sine_post.py", tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {"code_flips": 0.0, "late_windows": 1.0}


def test_dc_rejects_negative_supply_current(tmp_path):
    print("dc run with ivdd of the wrong sign")
    write_run(tmp_path / "dc.dat", dc_pairs(), ivdd=lambda time: np.full_like(time, -10e-6))
    result = run_post("dc_post.py", tmp_path, 0.0)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def garble(path, kind):
    lines = path.read_text().splitlines(keepends=True)
    if kind == "missing":
        path.unlink()
    elif kind == "truncated":
        text = "".join(lines[: len(lines) // 2 + 1])
        path.write_text(text[:-30])
    elif kind == "non_numeric":
        fields = lines[len(lines) // 2].split()
        fields[3] = "1.2e-0x"
        lines[len(lines) // 2] = " " + "  ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif kind == "nan":
        fields = lines[len(lines) // 3].split()
        fields[5] = "nan"
        lines[len(lines) // 3] = " " + "  ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif kind == "empty":
        path.write_text("")


@pytest.mark.parametrize("kind", ["missing", "truncated", "missing_column", "non_numeric", "nan", "empty"])
@pytest.mark.parametrize("script, name", [("sine_post.py", "sine.dat"), ("dc_post.py", "dc.dat")])
def test_bad_input_fails(tmp_path, kind, script, name):
    print(f"{script} on a {kind.replace('_', ' ')} file")
    path = tmp_path / name
    pairs = dc_pairs() if name == "dc.dat" else sine_pairs(0)[0]
    write_run(path, pairs, vin=sine, drop="ivref" if kind == "missing_column" else None)
    garble(path, kind)
    result = run_post(script, tmp_path, 0.0)
    print(result.stderr)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert result.stderr.strip()


def test_sine_needs_the_whole_run(tmp_path):
    print("sine run cut short on a row boundary")
    pairs, _, _ = sine_pairs(0)
    write_run(tmp_path / "sine.dat", pairs[:150], vin=sine)
    result = run_post("sine_post.py", tmp_path)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def test_no_release_fails(tmp_path):
    print("run with rst_n never released")
    path = write_run(tmp_path / "sine.dat", sine_pairs(0)[0], vin=sine)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("rst_n")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "0.00000000e+00"
        rows.append(" " + "  ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    result = run_post("sine_post.py", tmp_path)
    assert result.returncode != 0
    assert "rst_n" in result.stderr
