#!/usr/bin/env python3
"""Spectrum of a modulator code record."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

CLOCK_HZ = 256e3
BAND_HZ = 2e3
HALF_FS_CU = 15
COARSE_STEP = 8
FLASH_LEVELS = 7
MIN_CLOCKS = 2 ** 12
MIN_NOISE_BINS = 16

# Minimum 4-term Blackman-Harris window
BLACKMAN_HARRIS = (0.35875, -0.48829, 0.14128, -0.01168)

# The window confines a tone on a bin, and DC, to 3 bins on either side, and the
# lobe is taken as every bin within 4 bins of the tone. A tone between two bins
# leaks about -86 dBc into the rest of the band and caps the SNDR there, so the
# test tone should fall on a bin (1 kHz does at 2^15 clocks).
LOBE_BINS = 4

# Noise this far under the tone is FFT round-off
NOISE_FLOOR = 1e-20

INTEGER = re.compile(r"[+-]?[0-9]+")
LAYOUTS = {1: "codes (c)", 3: "latched bits (hi lo t)"}


class SpectrumError(ValueError):
    pass


# Records

def check_record(codes):
    """Return the record as floats, or raise if it cannot be measured."""
    try:
        record = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record holds values that are not numbers") from None
    if record.ndim != 1:
        raise SpectrumError(f"the record must be one-dimensional, not of shape {record.shape}")

    count = len(record)
    if count < MIN_CLOCKS:
        raise SpectrumError(f"{count} clocks is too short, at least {MIN_CLOCKS} are needed")
    if count & (count - 1):
        raise SpectrumError(f"{count} clocks is not a power of two")

    bad = np.flatnonzero(~np.isfinite(record))
    if len(bad):
        raise SpectrumError(f"clock {bad[0]} holds {record[bad[0]]}")
    bad = np.flatnonzero(record != np.round(record))
    if len(bad):
        raise SpectrumError(f"clock {bad[0]} holds {record[bad[0]]:g}, which is not an integer code")
    return record


def band_edge_bin(count, clock_hz, band_hz):
    if not (math.isfinite(clock_hz) and clock_hz > 0):
        raise SpectrumError(f"clock rate {clock_hz:g} Hz must be positive")
    if not (math.isfinite(band_hz) and 0 < band_hz < clock_hz / 2):
        raise SpectrumError(f"band edge {band_hz:g} Hz must lie between 0 and {clock_hz / 2:g} Hz")
    # Keep a band edge that lands on a bin despite rounding in the division
    return int(math.floor(band_hz * count / clock_hz + 1e-9))


def bin_power(record):
    """One-sided power of each bin in cu^2, so a band's power is the sum of its bins."""
    count = len(record)
    phase = 2 * math.pi * np.arange(count) / count
    window = sum(weight * np.cos(order * phase) for order, weight in enumerate(BLACKMAN_HARRIS))
    spectrum = np.fft.rfft((record - np.mean(record)) * window)
    return 2.0 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))


def to_dbfs(power):
    full_scale = HALF_FS_CU ** 2 / 2.0
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.asarray(power) / full_scale)


# Measurements

def measure_tone(codes, frequency_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """SNDR and level of the tone at frequency_hz, with the bins used."""
    record = check_record(codes)
    count = len(record)
    edge = band_edge_bin(count, clock_hz, band_hz)
    first = LOBE_BINS

    # Place the tone's lobe inside the band
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise SpectrumError(f"tone frequency {frequency_hz:g} Hz must be positive")
    if frequency_hz > band_hz:
        raise SpectrumError(f"tone at {frequency_hz:g} Hz is above the {band_hz:g} Hz band edge")
    position = frequency_hz * count / clock_hz
    low = math.floor(position - LOBE_BINS) + 1
    high = math.ceil(position + LOBE_BINS) - 1
    if low < first or high > edge:
        raise SpectrumError(f"tone at {frequency_hz:g} Hz has its window lobe in bins {low} to {high}, "
                            f"outside the measured bins {first} to {edge}")
    noise_bins = (edge - first + 1) - (high - low + 1)
    if noise_bins < MIN_NOISE_BINS:
        raise SpectrumError(f"{count} clocks is too short, the band holds {noise_bins} noise bins "
                            f"and at least {MIN_NOISE_BINS} are needed")

    # Sum the tone and the rest of the band
    power = bin_power(record)
    tone = float(np.sum(power[low:high + 1]))
    noise = float(np.sum(power[first:low]) + np.sum(power[high + 1:edge + 1]))
    if not tone > 0:
        raise SpectrumError(f"no power in the tone's bins {low} to {high}")
    if not noise > NOISE_FLOOR * tone:
        raise SpectrumError("no noise in the band, so the SNDR is undefined")

    return {
        "sndr_db": 10.0 * math.log10(tone / noise),
        "signal_dbfs": float(to_dbfs(tone)),
        "noise_dbfs": float(to_dbfs(noise)),
        "clocks": count,
        "tone_bin": position,
        "tone_bins": (low, high),
        "noise_bins": (first, edge),
        "resolution_hz": clock_hz / count,
    }


def sndr_db(codes, frequency_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    return measure_tone(codes, frequency_hz, clock_hz, band_hz)["sndr_db"]


def band_spectrum(codes, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """Frequency and power in dBFS of each bin from the first up to the band edge.

    Each bin holds its own share of the power, so a tone spreads over seven
    bins and its peak bin reads about 3 dB under the tone's level.
    """
    record = check_record(codes)
    count = len(record)
    edge = band_edge_bin(count, clock_hz, band_hz)
    bins = np.arange(1, edge + 1)
    return bins * clock_hz / count, to_dbfs(bin_power(record)[bins])


# Input-referred noise

def size_input_noise(rms, low_hz, high_hz, clock_hz=CLOCK_HZ):
    """White density (per root Hz) and per-clock standard deviation that give rms in low_hz to high_hz."""
    if not (math.isfinite(rms) and rms >= 0):
        raise SpectrumError(f"rms noise {rms:g} must be finite and not negative")
    if not (math.isfinite(clock_hz) and clock_hz > 0):
        raise SpectrumError(f"clock rate {clock_hz:g} Hz must be positive")
    if not (0 <= low_hz < high_hz <= clock_hz / 2):
        raise SpectrumError(f"band {low_hz:g} Hz to {high_hz:g} Hz must be rising and lie "
                            f"between 0 and {clock_hz / 2:g} Hz")

    density = rms / math.sqrt(high_hz - low_hz)
    # White noise averaged over one clock has a variance of density^2 * clock / 2
    deviation = density * math.sqrt(clock_hz / 2.0)
    return density, deviation


# Code files

def code_from_bits(hi, lo, thermometer):
    return COARSE_STEP * (hi - lo) + 2 * bin(thermometer).count("1") - FLASH_LEVELS


def read_codes(path):
    """Read one clock a line, as the code c or as the fields hi lo t; return the codes and the layout."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"{path}: unreadable ({error})") from None
    if not lines:
        raise SpectrumError(f"{path}: empty file")

    # Take the layout from the first line
    width = len(lines[0].split())
    if width not in LAYOUTS:
        raise SpectrumError(f"{path}:1: expected a code or the fields hi lo t, found '{lines[0].strip()}'")

    codes = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != width:
            raise SpectrumError(f"{path}:{number}: {len(fields)} fields where line 1 has {width}")
        if not all(INTEGER.fullmatch(field) for field in fields):
            raise SpectrumError(f"{path}:{number}: '{line.strip()}' is not made of integers")
        values = [int(field) for field in fields]

        if width == 1:
            code = values[0]
            if code % 2 == 0 or abs(code) > HALF_FS_CU:
                raise SpectrumError(f"{path}:{number}: code {code} is not an odd integer "
                                    f"from -{HALF_FS_CU} to +{HALF_FS_CU}")
        else:
            hi, lo, thermometer = values
            if hi not in (0, 1) or lo not in (0, 1) or hi + lo == 2:
                raise SpectrumError(f"{path}:{number}: hi {hi} and lo {lo} must be 0 or 1 "
                                    f"and never both 1")
            if not 0 <= thermometer < 2 ** FLASH_LEVELS:
                raise SpectrumError(f"{path}:{number}: thermometer {thermometer} is outside "
                                    f"0 to {2 ** FLASH_LEVELS - 1}")
            code = code_from_bits(hi, lo, thermometer)
        codes.append(code)
    return np.array(codes), LAYOUTS[width]


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a modulator code record")
    parser.add_argument("codes", help="code file, one clock a line (c, or hi lo t)")
    parser.add_argument("--frequency", type=float, default=1e3, help="test tone in Hz (default 1000)")
    parser.add_argument("--band", type=float, default=BAND_HZ, help="band edge in Hz (default 2000)")
    parser.add_argument("--clock", type=float, default=CLOCK_HZ, help="clock rate in Hz (default 256000)")
    args = parser.parse_args(argv)

    # Read and measure before printing any figure
    try:
        print(f"spectrum: reading {args.codes}", flush=True)
        codes, layout = read_codes(args.codes)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"spectrum: {len(codes)} clocks as {layout}, codes {codes.min():+d} to "
          f"{codes.max():+d}, mean {codes.mean():+.4f}", flush=True)
    try:
        result = measure_tone(codes, args.frequency, args.clock, args.band)
    except SpectrumError as error:
        print(f"spectrum: {args.codes}: {error}", file=sys.stderr)
        return 1

    low, high = result["tone_bins"]
    first, edge = result["noise_bins"]
    resolution = result["resolution_hz"]
    print(f"spectrum: tone at bin {result['tone_bin']:.2f} in bins {low} to {high}, noise in bins "
          f"{first} to {edge} ({first * resolution:.1f} Hz to {edge * resolution:.1f} Hz), "
          f"noise {result['noise_dbfs']:.2f} dBFS")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
