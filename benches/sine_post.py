#!/usr/bin/env python3
"""Sine tracking of the whole modulator."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

# From the trough to the crest of the tone, a sinc3 output at every clock
MIN_OUTPUTS = 129


def main(argv=None):
    parser = argparse.ArgumentParser(description="sinc3 tracking error of the sine bench")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sine_post: no run folder (set SIGNOFF_DIR or give it as the argument)", file=sys.stderr)
        return 2
    path = Path(folder) / "sine.dat"

    # Measure before printing any figure
    try:
        print(f"sine_post: reading {path}", flush=True)
        data = measure.read_wrdata(path)
        print(f"sine_post: {len(data['time'])} time points", flush=True)
        windows = measure.code_windows(data)
        result = measure.track_error(data, windows=windows)
        if result["track_outputs"] < MIN_OUTPUTS:
            raise measure.MeasureError(f"{result['clocks']} clocks give {result['track_outputs']} "
                                       f"sinc3 outputs, {MIN_OUTPUTS} needed")
        faults = measure.solver_faults(data, windows)
    except measure.MeasureError as error:
        print(f"sine_post: {error}", file=sys.stderr)
        return 1

    # Void a run with a code change inside its window or a late step window
    if measure.report_void(faults, "sine_post"):
        return 1

    print(f"sine_post: worst output ends at clock {result['worst_window']}, "
          f"code minus input {result['worst_difference_cu']:+.4f} cu")
    print(f"clocks = {result['clocks']}")
    print(f"track_outputs = {result['track_outputs']}")
    print(f"track_error_pct = {result['track_error_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
