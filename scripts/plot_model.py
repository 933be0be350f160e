#!/usr/bin/env python3
"""Datasheet plots of the model and of STF2."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402
import spectrum  # noqa: E402

SETTLE_CLOCKS = 1024


def plot_spectrum(args):
    print(f"plot_model: reading {args.codes}", flush=True)
    codes, _ = spectrum.read_codes(args.codes)
    record = spectrum.check_record(codes[-2 ** 15:])
    tone = spectrum.measure_tone(record, 1e3)
    power = spectrum.to_dbfs(spectrum.bin_power(record))
    frequency = np.arange(len(power)) * spectrum.CLOCK_HZ / len(record)

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(frequency[1:], power[1:], linewidth=0.6)
    axes.axvline(spectrum.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"{args.title}: SNDR {tone['sndr_db']:.1f} dB in 2 kHz")
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    print(f"plot_model: SNDR {tone['sndr_db']:.2f} dB, wrote {args.png}")


def plot_levels(args):
    values = run_model.read_parameters(args.parameters)
    levels = np.arange(-80.0, 1.0, 4.0)
    results = []
    for level in levels:
        codes = run_model.run(values, SETTLE_CLOCKS + 2 ** 15, Path(args.folder) / "level_codes.txt",
                              amplitude=10 ** (level / 20), frequency=1e3, seed=1)
        tone = spectrum.measure_tone(codes[SETTLE_CLOCKS:], 1e3)
        print(f"plot_model: {level:+.0f} dBFS gives SNDR {tone['sndr_db']:.2f} dB", flush=True)
        results.append(tone["sndr_db"])

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(levels, results, marker="o", markersize=3)
    axes.axhline(68.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 2 kHz (dB)")
    axes.set_title(args.title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    print(f"plot_model: peak SNDR {max(results):.2f} dB, wrote {args.png}")


def plot_stf2(args):
    rows = []
    with open(args.values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == args.row:
                rows.append(row)
    if not rows:
        raise SystemExit(f"plot_model: no {args.row} row in {args.values}")
    corners = {}
    for row in rows:
        match = re.match(r"(\S+)(?: sample (\d+))?", row["where"])
        corners.setdefault(match.group(1), []).append(float(row["value"]))

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for index, (corner, values) in enumerate(corners.items()):
        axes.plot([index] * len(values), values, "o", markersize=4)
        print(f"plot_model: {corner}: {len(values)} samples, worst {max(values):.3f}%")
    axes.axhline(2.0, color="grey", linestyle="--", linewidth=0.8, label="limit, 2%")
    axes.set_xticks(range(len(corners)), list(corners))
    axes.set_ylabel("|STF2 - 1| (%)")
    axes.set_yscale("log")
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(args.title)
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    print(f"plot_model: wrote {args.png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("spectrum", help="output spectrum of a model run")
    one.add_argument("codes")
    one.add_argument("png")
    one.add_argument("--title", default="model output spectrum")
    one.set_defaults(action=plot_spectrum)
    two = commands.add_parser("levels", help="SNDR against input level")
    two.add_argument("parameters")
    two.add_argument("png")
    two.add_argument("--folder", default="build/model")
    two.add_argument("--title", default="model SNDR at 1 kHz")
    two.set_defaults(action=plot_levels)
    three = commands.add_parser("stf2", help="STF2 error over corners and samples")
    three.add_argument("values", help="spec/values.csv of a sign-off or design run")
    three.add_argument("png")
    three.add_argument("--row", default="stf2_error")
    three.add_argument("--title", default="STF2 error, extracted core")
    three.set_defaults(action=plot_stf2)
    args = parser.parse_args(argv)
    try:
        args.action(args)
    except (run_model.ModelError, spectrum.SpectrumError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
