#!/usr/bin/env python3
"""DC code and analog power of the whole modulator."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import run_model  # noqa: E402


def run_header(folder):
    """Write the corner's header from the run's own deck, which opens with it."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise run_model.ModelError(f"{deck}: no run deck to take the corner from")
    lines = deck.read_text().splitlines()
    try:
        end = next(k for k, line in enumerate(lines) if line.strip().lower().startswith(".include cells.spice"))
    except StopIteration:
        raise run_model.ModelError(f"{deck}: no '.include cells.spice' after the header") from None
    header = [line for line in lines[1:end] if not line.lower().startswith(".param dc_input")]
    if not any(line.lower().startswith(".temp") for line in header):
        raise run_model.ModelError(f"{deck}: the header has no .temp line")
    path = folder / "header.spice"
    path.write_text("\n".join(header) + "\n")
    return path


def model_mean(folder, dc_input, clocks, count, parameters=None):
    """Mean code of the model over the same windows, from the same reset state."""
    if parameters is None:
        environment = dict(os.environ)
        header = Path(environment.get("SIGNOFF_HEADER", ""))
        if not header.is_file():
            environment["SIGNOFF_HEADER"] = str(run_header(folder))
        environment.setdefault("SIGNOFF_NETLIST", str(folder / "cells.spice"))
        parameters = model_bench.block_parameters(folder, environment)
    values = run_model.read_parameters(parameters)

    # The transistors are silent in transient, so the model runs without its noise
    codes = run_model.run(values, clocks, folder / "model_dc_codes.txt", dc=dc_input, noise=False)
    return float(np.mean(codes[clocks - count:]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="mean code and power of the dc bench")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--dc-input", help="DC input in half-FS units (default: $SIGNOFF_DC_INPUT)")
    parser.add_argument("--model-parameters", help="model parameter file (default: simulate the blocks "
                        "at the run's corner)")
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
        faults = measure.solver_faults(data, windows)
    except measure.MeasureError as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1

    # Void a run with a code change inside its window or a late step window
    if measure.report_void(faults, "dc_post"):
        return 1

    # Run the model at the same input
    try:
        model_c = model_mean(Path(folder), dc_input, result["clocks"], measure.DC_WINDOWS,
                             args.model_parameters)
    except run_model.ModelError as error:
        print(f"dc_post: model: {error}", file=sys.stderr)
        return 1

    print(f"dc_post: last {measure.DC_WINDOWS} of {result['clocks']} clocks, "
          f"ideal code {measure.HALF_FS_CU * dc_input:+.4f}")
    print(f"mean_v1 = {result['mean_v1']:.4f}")
    print(f"mean_v2 = {result['mean_v2']:.4f}")
    print(f"mean_c = {result['mean_c']:.4f}")
    print(f"code_error_pct = {result['code_error_pct']:.4f}")
    print(f"analog_uw = {result['analog_uw']:.4f}")
    print(f"model_mean_c = {model_c:.4f}")
    print(f"model_diff_pct = {100.0 * abs(model_c - result['mean_c']) / measure.FS_CU:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
