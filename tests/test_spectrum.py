"""SNDR of code records and the input noise sizing."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "spectrum.py"
sys.path.insert(0, str(ROOT / "scripts"))
import spectrum  # noqa: E402

CLOCK_HZ = 256e3
BAND_SHARE = 2e3 / (CLOCK_HZ / 2)
SIGNOFF_CLOCKS = 2 ** 15
LONG_CLOCKS = 2 ** 20

# Gaussian noise of 1 cu rms or more dithers the rounding to integer codes, so
# the rounding adds its own white 1/12 cu^2.
ROUNDING_POWER = 1.0 / 12.0


# Records

def sine(count, frequency, amplitude):
    return amplitude * np.sin(2 * math.pi * frequency * np.arange(count) / CLOCK_HZ)


def noisy_sine(count, frequency, amplitude, rms, seed=11):
    noise = np.random.default_rng(seed).normal(0.0, 1.0, count)
    return np.round(sine(count, frequency, amplitude) + rms * noise)


def expected_sndr(amplitude, rms):
    return 10 * math.log10((amplitude ** 2 / 2) / ((rms ** 2 + ROUNDING_POWER) * BAND_SHARE))


def second_order_loop(values):
    """Error-feedback loop with NTF (1 - z^-1)^2 onto the odd codes -15 to +15."""
    codes = np.empty(len(values))
    last, older = 0.0, 0.0
    for index, value in enumerate(values):
        target = value - 2 * last + older
        codes[index] = min(15, max(-15, 2 * math.floor(target / 2) + 1))
        older, last = last, codes[index] - target
    return codes


def textbook_sqnr(amplitude, osr, step=2.0):
    noise = step ** 2 / 12 * math.pi ** 4 / (5 * osr ** 5)
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


@pytest.fixture(scope="module")
def loop_codes():
    return second_order_loop(sine(SIGNOFF_CLOCKS, 1e3, 7.5))


def bits_of(code, bubble=None):
    coarse = int(np.clip(round(code / 8), -1, 1))
    ones = (code - 8 * coarse + 7) // 2
    if bubble is None:
        thermometer = 2 ** ones - 1
    else:
        thermometer = sum(1 << bit for bit in bubble.choice(7, ones, replace=False))
    return int(coarse == 1), int(coarse == -1), thermometer


def write_codes(path, codes):
    path.write_text("".join(f"{int(code)}\n" for code in codes))
    return path


def write_bits(path, codes, seed=None):
    bubble = np.random.default_rng(seed) if seed is not None else None
    lines = []
    for index, code in enumerate(codes):
        hi, lo, thermometer = bits_of(int(code), bubble if index % 2 else None)
        lines.append(f"{hi} {lo} {thermometer}\n")
    path.write_text("".join(lines))
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


# SNDR

@pytest.mark.parametrize("frequency", [1e3, 1234.5])
def test_sine_in_white_noise(frequency):
    amplitude, rms = 10.0, 1.0
    expected = expected_sndr(amplitude, rms)
    print(f"sine of {amplitude} cu at {frequency} Hz in {rms} cu rms, expecting {expected:.2f} dB")
    result = spectrum.measure_tone(noisy_sine(LONG_CLOCKS, frequency, amplitude, rms), frequency)
    print(f"read {result['sndr_db']:.2f} dB at {result['signal_dbfs']:.3f} dBFS")
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(amplitude / 15), abs=0.05)


def test_doubled_noise_reads_6db_lower():
    amplitude, rms = 10.0, 2.0
    single = spectrum.sndr_db(noisy_sine(LONG_CLOCKS, 1e3, amplitude, rms), 1e3)
    double = spectrum.sndr_db(noisy_sine(LONG_CLOCKS, 1e3, amplitude, 2 * rms), 1e3)
    drop = single - double
    expected = 10 * math.log10((4 * rms ** 2 + ROUNDING_POWER) / (rms ** 2 + ROUNDING_POWER))
    print(f"noise doubled: {single:.2f} dB to {double:.2f} dB, drop {drop:.2f} dB, expected {expected:.2f} dB")
    assert drop == pytest.approx(expected, abs=0.2)
    assert drop == pytest.approx(20 * math.log10(2), abs=0.3)


def test_wrong_tone_frequency(loop_codes):
    right = spectrum.sndr_db(loop_codes, 1e3)
    print(f"1 kHz tone read at 1 kHz: {right:.2f} dB")

    # Ask one bin off and far off
    resolution = CLOCK_HZ / SIGNOFF_CLOCKS
    near = spectrum.sndr_db(loop_codes, 1e3 + resolution)
    far = spectrum.sndr_db(loop_codes, 1.5e3)
    print(f"read one bin off: {near:.2f} dB, at 1.5 kHz: {far:.2f} dB")
    assert near < right - 20
    assert far < 0

    # Swap the tone and the requested frequency
    moved = second_order_loop(sine(SIGNOFF_CLOCKS, 1.5e3, 7.5))
    assert spectrum.sndr_db(moved, 1e3) < 0
    assert spectrum.sndr_db(moved, 1.5e3) > right - 6


@pytest.mark.parametrize("frequency", [2010.0, 2000.0, 1990.0, 20.0, 0.0, -1e3, math.nan, math.inf])
def test_tone_outside_band_raises(loop_codes, frequency):
    print(f"asking for a tone at {frequency} Hz")
    with pytest.raises(spectrum.SpectrumError) as error:
        spectrum.sndr_db(loop_codes, frequency)
    print(f"raised: {error.value}")


def test_second_order_loop_meets_textbook(loop_codes):
    expected = textbook_sqnr(7.5, 64)
    result = spectrum.measure_tone(loop_codes, 1e3)
    print(f"second-order loop at -6 dBFS, OSR 64: {result['sndr_db']:.2f} dB, textbook {expected:.2f} dB")
    assert result["sndr_db"] == pytest.approx(expected, abs=3.0)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_band_spectrum_holds_the_tone(loop_codes):
    frequency, dbfs = spectrum.band_spectrum(loop_codes)
    result = spectrum.measure_tone(loop_codes, 1e3)
    print(f"{len(frequency)} bins to {frequency[-1]:.1f} Hz, peak at {frequency[np.argmax(dbfs)]:.1f} Hz")
    assert len(frequency) == len(dbfs) == 256
    assert frequency[0] == pytest.approx(CLOCK_HZ / SIGNOFF_CLOCKS)
    assert frequency[-1] == pytest.approx(2e3)
    assert frequency[np.argmax(dbfs)] == pytest.approx(1e3)

    # Sum the lobe and the noise back to the measured figures
    power = 10 ** (dbfs / 10)
    low, high = result["tone_bins"]
    first, edge = result["noise_bins"]
    tone = np.sum(power[low - 1:high])
    noise = np.sum(power[first - 1:low - 1]) + np.sum(power[high:edge])
    assert 10 * math.log10(tone) == pytest.approx(result["signal_dbfs"], abs=1e-6)
    assert 10 * math.log10(tone / noise) == pytest.approx(result["sndr_db"], abs=1e-6)


@pytest.mark.parametrize("case", ["short", "not_power_of_two", "nan", "inf", "fraction", "empty",
                                  "two_dimensional", "text", "no_noise", "no_signal"])
def test_bad_records_raise(case):
    codes = noisy_sine(SIGNOFF_CLOCKS, 1e3, 10.0, 1.0)
    square = np.where(np.arange(SIGNOFF_CLOCKS) % 256 < 128, 15.0, -15.0)
    records = {
        "short": codes[:2048],
        "not_power_of_two": codes[:-1],
        "nan": np.where(np.arange(len(codes)) == 500, np.nan, codes),
        "inf": np.where(np.arange(len(codes)) == 500, np.inf, codes),
        "fraction": codes + np.where(np.arange(len(codes)) == 500, 0.5, 0.0),
        "empty": [],
        "two_dimensional": codes.reshape(2, -1),
        "text": ["1"] * (SIGNOFF_CLOCKS - 1) + ["x"],
        # A 1 kHz square wave has its next harmonic at 3 kHz, out of band
        "no_noise": square,
        "no_signal": np.full(SIGNOFF_CLOCKS, 3.0),
    }
    with pytest.raises(spectrum.SpectrumError) as error:
        spectrum.sndr_db(records[case], 1e3)
    print(f"{case}: {error.value}")
    if case == "no_noise":
        assert "no noise" in str(error.value)


# Code files

def test_every_bit_pattern_gives_its_code():
    print("reading every hi lo t pattern")
    for hi, lo in ((0, 0), (1, 0), (0, 1)):
        for thermometer in range(128):
            code = spectrum.code_from_bits(hi, lo, thermometer)
            assert code % 2 == 1 and abs(code) <= 15
    assert spectrum.code_from_bits(1, 0, 127) == 15
    assert spectrum.code_from_bits(0, 1, 0) == -15
    assert spectrum.code_from_bits(0, 0, 0b0001111) == 1
    assert spectrum.code_from_bits(0, 0, 0b1010101) == 1
    for code in range(-15, 16, 2):
        assert spectrum.code_from_bits(*bits_of(code)) == code


def test_both_layouts_agree(tmp_path, loop_codes):
    code_file = write_codes(tmp_path / "codes.txt", loop_codes)
    bit_file = write_bits(tmp_path / "bits.txt", loop_codes, seed=5)
    from_codes, code_layout = spectrum.read_codes(code_file)
    from_bits, bit_layout = spectrum.read_codes(bit_file)
    print(f"read {code_layout} and {bit_layout}")
    assert code_layout != bit_layout
    assert np.array_equal(from_codes, loop_codes)
    assert np.array_equal(from_bits, loop_codes)

    # Compare the printed figures
    outputs = [run_script(path, "--frequency", 1000) for path in (code_file, bit_file)]
    for output in outputs:
        print(output.stdout, end="")
        assert output.returncode == 0, output.stderr
    values = [figures(output.stdout) for output in outputs]
    assert values[0] == values[1]
    assert set(values[0]) == {"sndr_db", "signal_dbfs"}
    assert values[0]["sndr_db"] == pytest.approx(spectrum.sndr_db(loop_codes, 1e3), abs=0.01)
    assert f"{SIGNOFF_CLOCKS} clocks" in outputs[1].stdout


def garble(tmp_path, case, codes):
    lines = [f"{int(code)}" for code in codes]
    bit_lines = [" ".join(map(str, bits_of(int(code)))) for code in codes]
    path = tmp_path / f"{case}.txt"
    if case == "missing":
        return path
    contents = {
        "not_a_number": lines[:100] + ["nan"] + lines[101:],
        "word": lines[:100] + ["code"] + lines[101:],
        "decimal": lines[:100] + ["3.0"] + lines[101:],
        "truncated_record": lines[:-1],
        "truncated_line": bit_lines[:-1] + [bit_lines[-1].rsplit(" ", 1)[0]],
        "blank_line": lines[:100] + [""] + lines[101:],
        "mixed_layouts": lines[:100] + bit_lines[100:],
        "even_code": lines[:100] + ["4"] + lines[101:],
        "code_out_of_range": lines[:100] + ["17"] + lines[101:],
        "both_coarse_bits": bit_lines[:100] + ["1 1 3"] + bit_lines[101:],
        "thermometer_too_wide": bit_lines[:100] + ["0 0 128"] + bit_lines[101:],
        "four_fields": ["0 0 7 1"] + bit_lines[1:],
        "empty": [],
        "whitespace": ["   "],
    }[case]
    path.write_text("".join(line + "\n" for line in contents))
    return path


@pytest.mark.parametrize("case", ["missing", "not_a_number", "word", "decimal", "truncated_record",
                                  "truncated_line", "blank_line", "mixed_layouts", "even_code",
                                  "code_out_of_range", "both_coarse_bits", "thermometer_too_wide",
                                  "four_fields", "empty", "whitespace"])
def test_garbled_file_fails(tmp_path, loop_codes, case):
    path = garble(tmp_path, case, loop_codes)
    output = run_script(path, "--frequency", 1000)
    print(f"{case}: exit {output.returncode}, {output.stderr.strip()}")
    assert output.returncode != 0
    assert "sndr_db" not in output.stdout
    assert output.stderr.startswith("spectrum: ")
    assert "Traceback" not in output.stderr
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(spectrum.read_codes(path)[0], 1e3)


def test_tone_outside_band_fails_on_command_line(tmp_path, loop_codes):
    path = write_codes(tmp_path / "codes.txt", loop_codes)
    output = run_script(path, "--frequency", 2010)
    print(output.stderr, end="")
    assert output.returncode != 0
    assert "sndr_db" not in output.stdout
    assert "band edge" in output.stderr


# Input noise sizing

NOISE_RMS = 15e-6
NOISE_LOW_HZ = 10.0
NOISE_HIGH_HZ = 2e3


def test_noise_sequence_has_the_band_power():
    density, deviation = spectrum.size_input_noise(NOISE_RMS, NOISE_LOW_HZ, NOISE_HIGH_HZ, CLOCK_HZ)
    print(f"{NOISE_RMS * 1e6} uVrms in {NOISE_LOW_HZ:g} Hz to {NOISE_HIGH_HZ:g} Hz: "
          f"{density * 1e9:.1f} nV/rtHz, {deviation * 1e6:.2f} uV a clock")
    assert density * math.sqrt(NOISE_HIGH_HZ - NOISE_LOW_HZ) == pytest.approx(NOISE_RMS, rel=1e-12)

    # Integrate the one-sided periodogram of a long seeded sequence over the band
    count = 2 ** 20
    sequence = np.random.default_rng(2024).normal(0.0, deviation, count)
    psd = 2 * np.abs(np.fft.rfft(sequence)) ** 2 / (count * CLOCK_HZ)
    frequency = np.fft.rfftfreq(count, 1 / CLOCK_HZ)
    inside = (frequency >= NOISE_LOW_HZ) & (frequency <= NOISE_HIGH_HZ)
    band_rms = math.sqrt(np.sum(psd[inside]) * CLOCK_HZ / count)
    print(f"sequence of {count} clocks: {band_rms * 1e6:.3f} uVrms in band")
    assert band_rms == pytest.approx(NOISE_RMS, rel=0.02)
    assert np.mean(psd[inside]) == pytest.approx(density ** 2, rel=0.04)


def test_noise_averaged_over_a_clock():
    density, deviation = spectrum.size_input_noise(NOISE_RMS, NOISE_LOW_HZ, NOISE_HIGH_HZ, CLOCK_HZ)

    # Average white noise of that density, sampled 32 times a clock, over each clock
    steps = 32
    fine_deviation = density * math.sqrt(steps * CLOCK_HZ / 2)
    fine = np.random.default_rng(7).normal(0.0, fine_deviation, (2 ** 16, steps))
    averaged = fine.mean(axis=1)
    print(f"clock average: {np.std(averaged) * 1e6:.3f} uV, sized {deviation * 1e6:.3f} uV")
    assert np.std(averaged) == pytest.approx(deviation, rel=0.01)


@pytest.mark.parametrize("arguments", [(-1e-6, 10.0, 2e3), (math.nan, 10.0, 2e3), (15e-6, 2e3, 10.0),
                                       (15e-6, -10.0, 2e3), (15e-6, 10.0, 200e3), (15e-6, 10.0, 10.0)])
def test_noise_sizing_rejects_bad_bands(arguments):
    with pytest.raises(spectrum.SpectrumError) as error:
        spectrum.size_input_noise(*arguments, CLOCK_HZ)
    print(f"{arguments}: {error.value}")
