#!/usr/bin/env python3
"""DC code and analog power of the whole modulator."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="mean code and power of the dc bench")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--dc-input", help="DC input in half-FS units (default: $SIGNOFF_DC_INPUT)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dc_post: no run folder (set SIGNOFF_DIR or give it as the argument)", file=sys.stderr)
        return 2
    path = Path(folder) / "dc.dat"

    # Read the DC input
    text = args.dc_input if args.dc_input is not None else os.environ.get("SIGNOFF_DC_INPUT")
    if text is None:
        print("dc_post: no DC input (set SIGNOFF_DC_INPUT or give --dc-input)", file=sys.stderr)
        return 2
    try:
        dc_input = float(text)
    except ValueError:
        dc_input = math.nan
    if not math.isfinite(dc_input) or abs(dc_input) > 1.0:
        print(f"dc_post: DC input '{text}' is not a number within +-1 half FS", file=sys.stderr)
        return 2

    # Measure before printing any figure
    try:
        print(f"dc_post: reading {path} at {dc_input:+.3f} of half FS", flush=True)
        data = measure.read_wrdata(path)
        print(f"dc_post: {len(data['time'])} time points", flush=True)
        windows = measure.code_windows(data)
        result = measure.dc_figures(data, dc_input, windows=windows)
        flips = measure.code_flips(data, windows)
    except measure.MeasureError as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1

    # Void a run whose DAC saw a code change inside its window
    if measure.report_flips(flips, "dc_post"):
        return 1

    print(f"dc_post: last {measure.DC_WINDOWS} of {result['clocks']} clocks, "
          f"ideal code {measure.HALF_FS_CU * dc_input:+.4f}")
    print(f"mean_v1 = {result['mean_v1']:.4f}")
    print(f"mean_v2 = {result['mean_v2']:.4f}")
    print(f"mean_c = {result['mean_c']:.4f}")
    print(f"code_error_pct = {result['code_error_pct']:.4f}")
    print(f"analog_uw = {result['analog_uw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
