"""Measurement of the drawn-core bench, on known-answer decks."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import run_deck  # noqa: E402


# Residue steps of 0.2 V less D1; 8 cu is 0.16 V

def test_negative_step_worse():
    figures = run_deck("core_measure_neg_worse.sp")
    assert figures["d1_pos"] == pytest.approx(0.1616, abs=1e-5)
    assert figures["d1_neg"] == pytest.approx(0.1552, abs=1e-5)
    assert figures["error_pos"] == pytest.approx(1.0, abs=0.01)
    assert figures["stf2_error_pct"] == pytest.approx(3.0, abs=0.01)


def test_positive_step_worse():
    figures = run_deck("core_measure_pos_worse.sp")
    assert figures["d1_pos"] == pytest.approx(0.156, abs=1e-5)
    assert figures["error_neg"] == pytest.approx(0.5, abs=0.01)
    assert figures["stf2_error_pct"] == pytest.approx(2.5, abs=0.01)


def test_withheld_when_truncated():
    figures = run_deck("core_measure_short.sp")
    assert "d1_pos" in figures
    assert "stf2_error_pct" not in figures


def test_withheld_without_topn():
    figures = run_deck("core_measure_no_topn.sp")
    assert "stf2_error_pct" not in figures
