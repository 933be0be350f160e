#!/usr/bin/env python3
"""Recovery of the whole modulator from an input beyond full scale."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="clocks to recover from overload")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("overload_post: no run folder (set SIGNOFF_DIR or give it as the argument)", file=sys.stderr)
        return 2
    path = Path(folder) / "overload.dat"

    # Measure before printing any figure
    try:
        print(f"overload_post: reading {path}", flush=True)
        data = measure.read_wrdata(path)
        windows = measure.code_windows(data)
        result = measure.recovery(data, windows=windows)
        faults = measure.solver_faults(data, windows)
    except measure.MeasureError as error:
        print(f"overload_post: {error}", file=sys.stderr)
        return 1
    if measure.report_void(faults, "overload_post"):
        return 1

    print(f"overload_post: input step at window {result['step_window']}, "
          f"ideal code after it {result['target_code']:+.2f}")
    print(f"overload_mean_c = {result['overload_mean_c']:.3f}")
    print(f"final_mean_c = {result['final_mean_c']:.3f}")
    print(f"recovery_clocks = {result['recovery_clocks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
