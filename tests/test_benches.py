"""Measurement code of the block benches, run on known-answer decks."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import run_deck  # noqa: E402
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import probe_cmfb  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


# Phase margins of the loops in the stability cases

def parallel(first, second):
    return first * second / (first + second)


def loop_xy(frequency, load_capacitance, gain=1000.0):
    s = 2j * np.pi * frequency
    load = parallel(100e3, 1 / (s * load_capacitance))
    return gain * load / (1e3 + load) / (1 + s * 1e3 * 10e-6)


def loop_z(frequency, gain=1e7):
    s = 2j * np.pi * frequency
    pole = 1 / (1 + s * 1e3 * 1.59155e-3)
    series = parallel(10e3, 1 / (s * 1.59155e-6))
    lead = 100 / (100 + series) * 101
    return gain * 1e6 / (1e3 + 1e6) * pole**3 * lead**2


def margin(loop):
    crossing = brentq(lambda f: abs(loop(f)) - 1, 1.0, 1e8)
    phase = math.degrees(np.angle(loop(crossing)))
    return 180 + phase - 360 * math.ceil(phase / 360)


def test_margin_worst_of_both_orders():
    figures = run_deck("stability_margin.sp")
    worse = margin(lambda f: loop_xy(f, 8e-9))
    better = margin(lambda f: loop_xy(f, 2e-9))
    assert worse < better - 10
    assert figures["pm_x_deg"] == pytest.approx(worse, abs=0.05)
    assert figures["pm_y_deg"] == pytest.approx(worse, abs=0.05)


def test_margin_phase_wrap():
    figures = run_deck("stability_margin.sp")
    expected = margin(loop_z)
    assert 40 < expected < 90
    assert figures["pm_z_deg"] == pytest.approx(expected, abs=0.05)


def test_margin_positive_feedback():
    figures = run_deck("stability_positive.sp")
    expected = margin(lambda f: loop_xy(f, 8e-9, gain=-1000.0))
    assert expected < 0
    assert figures["pm_x_deg"] == pytest.approx(expected, abs=0.05)
    assert figures["pm_y_deg"] == pytest.approx(expected, abs=0.05)
    assert figures["pm_z_deg"] == pytest.approx(margin(lambda f: loop_z(f, gain=-1e7)), abs=0.05)


def test_margin_missing_run():
    figures = run_deck("stability_truncated.sp")
    assert "pm_z_deg" not in figures
    assert "pm_x_deg" in figures


def test_margin_not_linear():
    figures = run_deck("stability_not_linear.sp")
    assert not any(name.startswith("pm_") for name in figures)


# Noise integral

def white_uvrms(resistance, points_per_decade):
    points = math.floor(math.log10(2000 / 10) * points_per_decade + 1e-9)
    last = 10 * 10 ** (points / points_per_decade)
    return 1e6 * math.sqrt(4 * BOLTZMANN * KELVIN_27C * resistance * (last - 10))


def test_noise_white():
    figures = run_deck("noise_white.sp")
    assert figures["one_uvrms"] == pytest.approx(white_uvrms(1e6, 200), rel=5e-4)
    assert figures["four_uvrms"] == pytest.approx(white_uvrms(4e6, 50), rel=5e-4)


def test_noise_missing_density():
    figures = run_deck("noise_missing.sp")
    assert "four_uvrms" not in figures
    assert figures["one_uvrms"] == pytest.approx(white_uvrms(1e6, 200), rel=5e-4)


# STF2 against the flash's own thresholds, worst of both signs

@pytest.mark.parametrize("deck", ["stf2_positive_worse.sp", "stf2_negative_worse.sp", "stf2_low_step.sp",
                                  "stf2_wide_thresholds.sp", "stf2_offset_thresholds.sp"])
def test_stf2_worst_sign(deck):
    figures = run_deck(deck)
    assert figures["gain_error_pct"] == pytest.approx(6.25, abs=1e-3)


@pytest.mark.parametrize("deck", ["stf2_reversed_step.sp", "stf2_failed_measure.sp", "stf2_truncated.sp",
                                  "stf2_unseen_threshold.sp", "stf2_wide_bracket.sp",
                                  "stf2_reversed_thresholds.sp"])
def test_stf2_withheld(deck):
    figures = run_deck(deck)
    assert "gain_error_pct" not in figures


# Start-up settle rule

@pytest.mark.parametrize("deck, expected", [("startup_dip_slower.sp", 9.5), ("startup_ramp_slower.sp", 7.0)])
def test_startup_settle(deck, expected):
    figures = run_deck(deck)
    assert figures["settle_us"] == pytest.approx(expected, abs=0.05)
    assert figures["startup_leak_na"] == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize(
    "deck",
    [
        "startup_no_restart.sp",
        "startup_low_current.sp",
        "startup_leaky.sp",
        "startup_pb_outside.sp",
        "startup_truncated.sp",
    ],
)
def test_startup_withheld(deck):
    figures = run_deck(deck)
    assert "settle_us" not in figures


def test_startup_truncated_prints_no_presets():
    figures = run_deck("startup_truncated.sp")
    assert "ib_final_ua" not in figures
    assert "startup_leak_na" not in figures


# CMFB probe in the OTA netlists

OTA = """** sch_path: ota.sch
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM PB
*.PININFO VDD:B VSS:B
XRSP CMS OUTP VSS sky130_fd_pr__res_high_po W=0.35 L=3010 mult=1 m=1
XMCS CTL CMS CT CT sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad='0.29'
+ ps='2' sa=0 mult=1 m=1
XMCR CMR VCM CT CT sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad='0.29'
.ends
"""


def test_probe_moves_the_sense_gate():
    text = probe_cmfb.probe(OTA)
    assert ".subckt ota1_probed VDD VSS INP INN OUTP OUTN VCM PB" in text
    assert "XMCS CTL CMSG CT CT" in text
    assert "XMCR CMR VCM CT CT" in text
    assert "XRSP CMS OUTP VSS" in text
    assert text.index("VPROBE CMSG CMS DC 0 AC 0") < text.index(".ends")
    assert "IPROBE 0 CMS DC 0 AC 0" in text


def test_probe_follows_a_swapped_pair():
    swapped = OTA.replace("XMCS CTL CMS", "XMCS CTL VCM").replace("XMCR CMR VCM", "XMCR CMR CMS")
    text = probe_cmfb.probe(swapped)
    assert "XMCR CMR CMSG CT CT" in text
    assert "XMCS CTL VCM CT CT" in text


@pytest.mark.parametrize(
    "text",
    [
        OTA.replace("XMCS CTL CMS", "XMCS CTL VCM"),
        OTA.replace("XMCR CMR VCM", "XMCR CMR CMS"),
        OTA.replace(".ends\n", ""),
        "",
    ],
)
def test_probe_refuses_an_unclear_netlist(text):
    with pytest.raises(ValueError):
        probe_cmfb.probe(text)
