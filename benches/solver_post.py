#!/usr/bin/env python3
"""Codes at the production step bound against a fine step."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

WINDOWS = 30
FINE = "1n"
TIME_LINE = re.compile(r"^Transient analysis time\s*=\s*(\S+)", re.MULTILINE)


def compare(production, fine, count=WINDOWS):
    """Window-by-window comparison of two runs of the same circuit."""
    runs = []
    for data in (production, fine):
        windows = measure.code_windows(data)
        if len(windows["codes"]) < count:
            raise measure.MeasureError(f"{len(windows['codes'])} DAC windows, {count} needed")
        runs.append((windows, measure.solver_faults(data, windows)))
    (first, first_faults), (second, second_faults) = runs
    differ = [n for n in range(count)
              if (first["v1"][n], first["v2"][n]) != (second["v1"][n], second["v2"][n])]
    running = np.cumsum(first["codes"][:count].astype(int) - second["codes"][:count].astype(int))
    return {
        "windows": count,
        "code_differences": len(differ),
        "differing_windows": differ,
        "running_difference_cu": int(np.max(np.abs(running))),
        "flips_production": len(first_faults["flips"]),
        "flips_fine": len(second_faults["flips"]),
        "late_production": len(first_faults["late"]),
        "late_fine": len(second_faults["late"]),
        "codes_production": first["codes"][:count],
        "codes_fine": second["codes"][:count],
    }


def run_times(log_text):
    times = [float(value) for value in TIME_LINE.findall(log_text)]
    if len(times) != 2:
        raise measure.MeasureError(f"run.log holds {len(times)} transient times, 2 expected")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the production and fine-step runs")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("solver_post: no run folder (set SIGNOFF_DIR or give it as the argument)", file=sys.stderr)
        return 2
    folder = Path(folder)

    # Find the two runs
    try:
        fine_path = folder / f"solver_{FINE}"
        others = sorted(path for path in folder.glob("solver_*")
                        if path != fine_path and path.suffix != ".py")
        if len(others) != 1:
            raise measure.MeasureError(f"{len(others)} production runs in {folder}, 1 expected")
        production_path = others[0]
        print(f"solver_post: {production_path.name} against {fine_path.name}", flush=True)
        result = compare(measure.read_wrdata(production_path), measure.read_wrdata(fine_path))
        times = run_times((folder / "run.log").read_text() if (folder / "run.log").is_file() else "")
    except measure.MeasureError as error:
        print(f"solver_post: {error}", file=sys.stderr)
        return 1

    # List the codes side by side
    print(f"{'window':>6} {'production':>10} {'fine':>5}")
    for n, (first, second) in enumerate(zip(result["codes_production"], result["codes_fine"])):
        mark = "  differs" if n in result["differing_windows"] else ""
        print(f"{n:6d} {first:+10d} {second:+5d}{mark}")
    print(f"windows = {result['windows']}")
    print(f"code_differences = {result['code_differences']}")
    print(f"running_difference_cu = {result['running_difference_cu']}")
    print(f"flips_production = {result['flips_production']}")
    print(f"flips_fine = {result['flips_fine']}")
    print(f"late_windows_production = {result['late_production']}")
    print(f"late_windows_fine = {result['late_fine']}")
    print(f"time_production_s = {times[0]:.1f}")
    print(f"time_fine_s = {times[1]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
