#!/usr/bin/env python3
"""SNDR of the real-number model with block parameters from the corner."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import run_model  # noqa: E402
import spectrum  # noqa: E402

RECORD_CLOCKS = 2 ** 15
SETTLE_CLOCKS = 1024
LEVEL_DBFS = -3.0
FREQUENCY_HZ = 1e3


def block_parameters(folder, environment=None):
    """Simulate the blocks at the run's corner and sample; return the parameter file."""
    path = folder / "model_params.txt"
    print("model_bench: simulating the blocks", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "block_params.py"), "--out", str(path)],
                            cwd=ROOT, env=environment)
    if result.returncode != 0:
        raise run_model.ModelError(f"block simulations failed (exit {result.returncode})")
    return path


def print_parameters(values):
    weights = np.array([values[f"dac_unit_{k}"] for k in range(run_model.ELEMENTS)])
    print(f"rin_kohm = {values['rin'] / 1e3:.4f}")
    print(f"r2_mohm = {values['r2'] / 1e6:.5f}")
    print(f"rz_kohm = {values['rz'] / 1e3:.3f}")
    print(f"c1_pf = {values['c1'] * 1e12:.4f}")
    print(f"c2_pf = {values['c2'] * 1e12:.4f}")
    for ota in ("ota1", "ota2"):
        print(f"{ota}_a0_db = {20 * math.log10(values[ota + '_a0']):.2f}")
        print(f"{ota}_gbw_mhz = {values[ota + '_gbw'] / 1e6:.4f}")
        print(f"{ota}_swing_v = {values[ota + '_swing']:.4f}")
        print(f"{ota}_offset_mv = {values[ota + '_offset'] * 1e3:.4f}")
    for element, weight in enumerate(weights):
        print(f"dac_unit_{element}_ua = {weight * 1e6:.6f}")
    print(f"dac_spread_pct = {100 * np.std(weights) / np.mean(weights):.4f}")
    print(f"dac_offset_na = {values['dac_offset'] * 1e9:.4f}")
    print(f"d1eff_mv = {values['d1eff'] * 1e3:.4f}")
    print(f"k0_mv = {values['k0'] * 1e3:.5f}")
    print(f"coarse_high_mv = {values['coarse_high'] * 1e3:.4f}")
    print(f"coarse_low_mv = {values['coarse_low'] * 1e3:.4f}")
    for level in range(run_model.FLASH):
        print(f"flash_{level}_mv = {values[f'flash_{level}'] * 1e3:.4f}")
    print(f"noise_input_uvrms = {values['noise_input_uvrms']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model SNDR at -3 dBFS and 1 kHz")
    parser.add_argument("--parameters", help="parameter file (default: simulate the blocks)")
    parser.add_argument("--rc-scale", type=float, help="integrator RC scale (default: $SIGNOFF_RC_SCALE or 1)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR or build/model/run)")
    args = parser.parse_args(argv)

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / "run")
    folder.mkdir(parents=True, exist_ok=True)
    text = args.rc_scale if args.rc_scale is not None else os.environ.get("SIGNOFF_RC_SCALE", "1")
    try:
        rc_scale = float(text)
    except ValueError:
        rc_scale = math.nan
    if not math.isfinite(rc_scale) or not 0.3 < rc_scale < 3.0:
        print(f"model_bench: RC scale '{text}' is not a number from 0.3 to 3", file=sys.stderr)
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    try:
        path = Path(args.parameters) if args.parameters else block_parameters(folder)
        values = run_model.read_parameters(path)
        amplitude = 10.0 ** (LEVEL_DBFS / 20.0)
        print(f"model_bench: {SETTLE_CLOCKS} + {RECORD_CLOCKS} clocks at {LEVEL_DBFS:g} dBFS, "
              f"{FREQUENCY_HZ:g} Hz, RC x {rc_scale:g}, noise seed {seed}", flush=True)
        codes = run_model.run(values, SETTLE_CLOCKS + RECORD_CLOCKS, folder / "model_codes.txt",
                              amplitude=amplitude, frequency=FREQUENCY_HZ, rc_scale=rc_scale, seed=seed)
        tone = spectrum.measure_tone(codes[SETTLE_CLOCKS:], FREQUENCY_HZ, clock_hz=values["clock_hz"])
    except (run_model.ModelError, spectrum.SpectrumError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print_parameters(values)
    print(f"rc_scale = {rc_scale:.3f}")
    print(f"signal_dbfs = {tone['signal_dbfs']:.3f}")
    print(f"sndr_db = {tone['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
