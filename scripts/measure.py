#!/usr/bin/env python3
"""Whole-modulator waveform measurements."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

FLASH_BITS = tuple(f"t{k}" for k in range(7))
CODE_BITS = ("hi", "lo") + FLASH_BITS
PHASES = ("eld", "ck1", "v1en", "ck2")
COLUMNS = ("time", "clk", "rst_n", "vin") + CODE_BITS + ("ivdd", "ivref", "window") + PHASES

HALF_FS_CU = 15
FS_CU = 2 * HALF_FS_CU
INPUT_V_PER_CU = 0.06
COARSE_STEP = 8
SUPPLY_V = 1.8
DECIMATION = 32
DC_WINDOWS = 64
DC_CLOCKS = 99

# A latched bit may move only this long after the CLK fall that opens its window
LATCH_SETTLE = 20e-9

# Step guard level above which each phase edge is stepped finely (benches/step_bound.va):
# 1 ns for the logic edges (level 0.75), 0.5 ns for the comparator clocks (level 0.875; the
# regenerating latches behind them go to 0.2 ns at level 1)
FINE_LEVEL = {"eld": 0.625, "ck1": 0.8125, "v1en": 0.625, "ck2": 0.8125}


class MeasureError(Exception):
    pass


# Reading

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns=COLUMNS):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [name.lower() for name in lines[0].split()]
    if is_number(names[0]):
        raise MeasureError(f"{path}: the first line holds numbers, not vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in '{lines[0].strip()}'")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite field in '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    table = np.array(rows)
    data = {name: table[:, names.index(name)] for name in columns}
    if np.any(np.diff(data["time"]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return data


# Edges and windows

def crossings(time, values, threshold, rising):
    above = values >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[index], values[index + 1]
    fraction = (threshold - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_threshold(clk):
    peak = np.max(clk)
    high = np.median(clk[clk > 0.5 * peak]) if peak > 0 else 0.0
    if high < 0.3:
        raise MeasureError(f"clk never rises above {high:.3f} V")
    return 0.5 * high


def code_windows(data):
    """Return the DAC windows after the reset release and the code of each."""
    time = data["time"]
    threshold = logic_threshold(data["clk"])

    # Find the release
    releases = crossings(time, data["rst_n"], threshold, rising=True)
    if len(releases) == 0:
        raise MeasureError("rst_n is never released")
    release = releases[-1]
    if np.any(crossings(time, data["rst_n"], threshold, rising=False) > release):
        raise MeasureError("rst_n falls after its last release")

    # Count falling edges after the release edge
    falling = crossings(time, data["clk"], threshold, rising=False)
    if len(falling) < 3:
        raise MeasureError(f"only {len(falling)} falling clk edges")
    period = float(np.median(np.diff(falling)))
    nearest = np.argmin(np.abs(falling - release))
    if abs(falling[nearest] - release) < 0.25 * period:
        edges = falling[nearest + 1:]
    else:
        edges = falling[falling > release]
    if len(edges) < 2:
        raise MeasureError("no complete DAC window after the reset release")

    # Read the latched bits in the middle of each window
    starts, ends = edges[:-1], edges[1:]
    middles = 0.5 * (starts + ends)

    def bit(name):
        return (np.interp(middles, time, data[name]) > threshold).astype(int)

    coarse = bit("hi") - bit("lo")
    flash = sum(2 * bit(name) - 1 for name in FLASH_BITS)
    return {
        "starts": starts,
        "ends": ends,
        "period": period,
        "threshold": threshold,
        "v1": coarse,
        "v2": flash,
        "codes": COARSE_STEP * coarse + flash,
    }


def code_flips(data, windows, settle=LATCH_SETTLE):
    """Latched bits that cross the logic threshold inside their DAC window, as (window, bit, time)."""
    time = data["time"]
    starts, ends = windows["starts"], windows["ends"]
    flips = []
    for name in CODE_BITS:
        edges = np.concatenate([crossings(time, data[name], windows["threshold"], rising)
                                for rising in (True, False)])
        for edge in np.sort(edges):
            index = int(np.searchsorted(starts, edge, side="right")) - 1
            if index >= 0 and starts[index] + settle <= edge < ends[index]:
                flips.append((index, name, float(edge)))
    return sorted(flips, key=lambda flip: flip[2])


def late_windows(data, windows):
    """Phase edges that arrived before the step guard's window was fine, as (window, phase, time).

    The bound holds from the step after the one that raised the window level, so the level is
    read at the last time point before each rising phase edge.
    """
    time, level = data["time"], data["window"]
    late = []
    for name in PHASES:
        for edge in crossings(time, data[name], windows["threshold"], rising=True):
            before = int(np.searchsorted(time, edge, side="left")) - 1
            if level[max(before, 0)] <= FINE_LEVEL[name]:
                index = int(np.searchsorted(windows["starts"], edge, side="right")) - 1
                late.append((index, name, float(edge)))
    return sorted(late, key=lambda entry: entry[2])


def integral(time, values, at):
    """Integral of the piecewise-linear waveform from time[0] to each time in at."""
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * np.diff(time) * (values[1:] + values[:-1]))))
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("an averaging window leaves the recorded time")
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    inside = at - time[index]
    value_at = np.interp(at, time, values)
    return cumulative[index] + 0.5 * inside * (values[index] + value_at)


def window_mean(time, values, starts, ends):
    return (integral(time, values, ends) - integral(time, values, starts)) / (ends - starts)


# Decimation

def sinc3_kernel(ratio=DECIMATION):
    box = np.ones(ratio)
    return np.convolve(np.convolve(box, box), box) / ratio ** 3


def sinc3_filter(values, ratio=DECIMATION):
    """sinc3 outputs at every clock whose whole support lies in the record, with their last clock."""
    kernel = sinc3_kernel(ratio)
    if len(values) < len(kernel):
        return np.zeros(0), np.zeros(0, dtype=int)
    filtered = np.convolve(values, kernel, mode="valid")
    positions = np.arange(len(kernel) - 1, len(values))
    return filtered, positions


# Figures

def sinc3_tracks(data, ratio=DECIMATION, windows=None):
    """Codes and window-averaged input per clock, and both through sinc3 at every clock."""
    if windows is None:
        windows = code_windows(data)
    codes = windows["codes"].astype(float)
    reference = window_mean(data["time"], data["vin"], windows["starts"], windows["ends"]) / INPUT_V_PER_CU
    filtered_codes, positions = sinc3_filter(codes, ratio)
    filtered_input, _ = sinc3_filter(reference, ratio)
    return {
        "codes": codes,
        "reference": reference,
        "filtered_codes": filtered_codes,
        "filtered_input": filtered_input,
        "positions": positions,
    }


def track_error(data, ratio=DECIMATION, windows=None):
    """Worst difference of the sinc3 outputs of code and input, taken at every clock."""
    tracks = sinc3_tracks(data, ratio, windows)
    positions = tracks["positions"]
    if len(positions) == 0:
        raise MeasureError(f"{len(tracks['codes'])} windows hold no whole sinc3 output")
    difference = tracks["filtered_codes"] - tracks["filtered_input"]
    worst = int(np.argmax(np.abs(difference)))
    return {
        "track_error_pct": 100.0 * abs(difference[worst]) / FS_CU,
        "track_outputs": len(positions),
        "clocks": len(tracks["codes"]),
        "worst_window": int(positions[worst]),
        "worst_difference_cu": float(difference[worst]),
    }


def dc_figures(data, dc_input, count=DC_WINDOWS, clocks=DC_CLOCKS, windows=None):
    if windows is None:
        windows = code_windows(data)
    total = len(windows["codes"])
    if total < clocks:
        raise MeasureError(f"{total} DAC windows after the reset release, {clocks} needed")
    last = slice(total - count, total)
    codes = windows["codes"][last]
    start = windows["starts"][last][0]
    end = windows["ends"][last][-1]

    # Weight the supply currents by time on the raw grid
    time = data["time"]
    span = np.array([start]), np.array([end])
    ivdd = float(window_mean(time, data["ivdd"], *span)[0])
    ivref = float(window_mean(time, data["ivref"], *span)[0])
    if ivdd <= 0:
        raise MeasureError(f"mean ivdd is {ivdd:.4g} A, not a current delivered by the supply")

    mean_code = float(np.mean(codes))
    return {
        "code_error_pct": 100.0 * abs(mean_code - HALF_FS_CU * dc_input) / FS_CU,
        "analog_uw": 1e6 * SUPPLY_V * (ivdd + abs(ivref)),
        "mean_v1": float(np.mean(windows["v1"][last])),
        "mean_v2": float(np.mean(windows["v2"][last])),
        "mean_c": mean_code,
        "clocks": total,
    }


def solver_faults(data, windows):
    return {"flips": code_flips(data, windows), "late": late_windows(data, windows)}


def report_void(faults, name, limit=5):
    """Print the counts of flips and late windows as figures, the first of each to stderr; True when the run is void."""
    flips, late = faults["flips"], faults["late"]
    print(f"code_flips = {len(flips)}")
    print(f"late_windows = {len(late)}")
    for window, bit, time in flips[:limit]:
        print(f"{name}: {bit} changed at {time * 1e6:.4f} us inside DAC window {window}", file=sys.stderr)
    for window, phase, time in late[:limit]:
        print(f"{name}: {phase} rose at {time * 1e6:.4f} us (DAC window {window}) before its step window was fine",
              file=sys.stderr)
    if flips:
        print(f"{name}: {len(flips)} latched bit change(s) inside their DAC windows, run void", file=sys.stderr)
    if late:
        print(f"{name}: {len(late)} phase edge(s) before a fine step window, run void", file=sys.stderr)
    return bool(flips or late)


def recovery(data, span=8, tolerance=1.0, windows=None):
    """Clocks from a falling input step until every later span-clock mean of c holds its ideal value."""
    if windows is None:
        windows = code_windows(data)
    time, vin = data["time"], data["vin"]
    codes = windows["codes"].astype(float)
    before = float(np.median(vin[time < windows["starts"][0]]))
    after = float(np.median(vin[time > windows["ends"][-1] - 4 * windows["period"]]))
    if before - after < 0.1:
        raise MeasureError(f"the input falls from {before:.3f} V to {after:.3f} V, no overload step")
    steps = crossings(time, vin, 0.5 * (before + after), rising=False)
    if len(steps) != 1:
        raise MeasureError(f"the input crosses its midpoint {len(steps)} times, once expected")
    first = int(np.searchsorted(windows["starts"], steps[0]))
    target = after / INPUT_V_PER_CU
    means = np.convolve(codes[first:], np.ones(span) / span, mode="valid")
    if len(means) < span:
        raise MeasureError(f"{len(codes) - first} windows after the step, {2 * span - 1} needed")
    outside = np.nonzero(np.abs(means - target) > tolerance)[0]
    settled = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if settled > len(means) - span:
        raise MeasureError(f"the code has not settled {len(codes) - first} clocks after the step")
    return {
        "recovery_clocks": settled,
        "target_code": target,
        "overload_mean_c": float(np.mean(codes[max(first - 16, 0):first])),
        "final_mean_c": float(np.mean(codes[-2 * span:])),
        "step_window": first,
    }


# Command line

def print_codes(path):
    windows = code_windows(read_wrdata(path))
    print(f"{'clock':>5} {'start us':>10} {'V1':>3} {'V2':>3} {'c':>4}")
    for n, (start, coarse, flash, code) in enumerate(zip(windows["starts"], windows["v1"],
                                                         windows["v2"], windows["codes"])):
        print(f"{n:5d} {start * 1e6:10.3f} {coarse:+3d} {flash:+3d} {code:+4d}")
    print(f"total: {len(windows['codes'])} clocks, mean c {np.mean(windows['codes']):+.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole-modulator waveform measurements")
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help="print V1, V2 and c clock by clock")
    codes.add_argument("file")
    args = parser.parse_args(argv)

    try:
        if args.command == "codes":
            print_codes(args.file)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
