#!/usr/bin/env python3
"""Real-number model runs."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spectrum  # noqa: E402

BINARY = ROOT / "build" / "model" / "obj" / "model_tb"
NOISE_BAND_HZ = (10.0, 2e3)
ELEMENTS = 15
FLASH = 7

# Parameters that the block simulations must give, in SI units
SCALARS = (
    "rin", "r2", "rz", "c1", "c2",
    "ota1_a0", "ota1_gbw", "ota1_swing", "ota1_offset",
    "ota2_a0", "ota2_gbw", "ota2_swing", "ota2_offset",
    "dac_offset", "d1eff", "k0", "coarse_high", "coarse_low",
    "vref", "clock_hz", "noise_density", "noise_input_uvrms",
)
REQUIRED = SCALARS + tuple(f"dac_unit_{k}" for k in range(ELEMENTS)) + tuple(
    f"flash_{k}" for k in range(FLASH))
POSITIVE = ("rin", "r2", "rz", "c1", "c2", "ota1_a0", "ota1_gbw", "ota1_swing", "ota2_a0",
            "ota2_gbw", "ota2_swing", "d1eff", "k0", "vref", "clock_hz") + tuple(
    f"dac_unit_{k}" for k in range(ELEMENTS))


class ModelError(Exception):
    pass


def read_parameters(path):
    """Read a parameter file of 'name value' lines; every parameter exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', read '{raw.strip()}'")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        if name not in REQUIRED:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        values[name] = value
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    for name in POSITIVE:
        if values[name] <= 0:
            raise ModelError(f"{path}: {name} = {values[name]:g} must be positive")
    if not values["coarse_low"] < values["coarse_high"]:
        raise ModelError(f"{path}: coarse_low is not below coarse_high")
    return values


def model_plusargs(values, noise=True):
    """Plusargs of the model, with the noise sequence sized from the .noise estimate."""
    _, sigma = spectrum.size_input_noise(values["noise_input_uvrms"] * 1e-6, *NOISE_BAND_HZ,
                                         values["clock_hz"])
    if not noise:
        sigma = 0.0
    names = [name for name in REQUIRED if not name.startswith("noise_")]
    arguments = [f"+{name}={values[name]:.12g}" for name in names]
    arguments.append(f"+noise_sigma={sigma:.12g}")
    arguments.append("+require_parameters")
    return arguments


def run(values, clocks, codes_path, dc=0.0, amplitude=0.0, frequency=1e3, rc_scale=1.0,
        seed=1, reset_clocks=3, noise=True, extra=(), binary=BINARY):
    """Run the Verilator model and return its codes, one for each clock after reset."""
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"{binary}: the model is not built (run make)")
    codes_path = Path(codes_path)
    if codes_path.exists():
        codes_path.unlink()
    command = [str(binary), f"+clocks={clocks}", f"+dc={dc:.12g}", f"+amplitude={amplitude:.12g}",
               f"+frequency={frequency:.12g}", f"+rc_scale={rc_scale:.12g}", f"+seed={seed}",
               f"+reset_clocks={reset_clocks}", f"+codes={codes_path}"]
    command += model_plusargs(values, noise) if values is not None else []
    command += list(extra)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "%Fatal" in result.stdout + result.stderr:
        raise ModelError(f"the model stopped (exit {result.returncode}): "
                         f"{(result.stdout + result.stderr).strip()[-400:]}")
    if not codes_path.is_file():
        raise ModelError(f"the model wrote no {codes_path}")
    try:
        codes, _ = spectrum.read_codes(codes_path)
    except spectrum.SpectrumError as error:
        raise ModelError(str(error)) from None
    if len(codes) != clocks:
        raise ModelError(f"the model wrote {len(codes)} codes, {clocks} expected")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the real-number model once")
    parser.add_argument("parameters", help="parameter file from the block simulations")
    parser.add_argument("--clocks", type=int, default=100)
    parser.add_argument("--dc", type=float, default=0.0, help="DC input in half-FS units")
    parser.add_argument("--amplitude", type=float, default=0.0, help="sine amplitude in half-FS units")
    parser.add_argument("--frequency", type=float, default=1e3)
    parser.add_argument("--rc-scale", type=float, default=1.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--codes", default="codes.txt")
    args = parser.parse_args(argv)
    try:
        values = read_parameters(args.parameters)
        print(f"run_model: {args.clocks} clocks from {args.parameters}", flush=True)
        codes = run(values, args.clocks, args.codes, dc=args.dc, amplitude=args.amplitude,
                    frequency=args.frequency, rc_scale=args.rc_scale, seed=args.seed)
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    print(f"run_model: mean code {np.mean(codes):+.4f}, codes in {args.codes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
