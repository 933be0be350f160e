#!/usr/bin/env python3
"""Sine run plot."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the codes of a sine run against its input")
    parser.add_argument("data", help="sine.dat of a sine run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="sine run")
    args = parser.parse_args(argv)

    # Read the run
    print(f"plot_sine: reading {args.data}", flush=True)
    try:
        data = measure.read_wrdata(Path(args.data))
        tracks = measure.sinc3_tracks(data)
    except measure.MeasureError as error:
        print(f"plot_sine: {error}", file=sys.stderr)
        return 1
    codes, reference = tracks["codes"], tracks["reference"]
    filtered_codes, filtered_input = tracks["filtered_codes"], tracks["filtered_input"]
    positions = tracks["positions"]
    clocks = np.arange(len(codes))

    # Place each sinc3 output at the centre of its kernel
    centres = positions - 1.5 * (measure.DECIMATION - 1)

    # Draw codes, input and sinc3 outputs
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].step(clocks, codes, where="post", lw=0.8, color="0.6", label="code c")
    axes[0].plot(clocks, reference, lw=1.2, color="C0", label="input, window mean")
    axes[0].plot(centres, filtered_codes, color="C3", label="sinc3/32 of c, at its kernel centre")
    axes[0].set_ylabel("cu")
    axes[0].set_ylim(-16, 16)
    axes[0].legend(loc="lower left", fontsize=8)
    axes[0].set_title(args.title, fontsize=10)
    axes[1].plot(centres, 100 * (filtered_codes - filtered_input) / measure.FS_CU, color="C3")
    axes[1].axhline(1, color="0.5", ls=":")
    axes[1].axhline(-1, color="0.5", ls=":")
    axes[1].set_ylabel("error, % FS")
    axes[1].set_xlabel("clock after reset")
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"plot_sine: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
