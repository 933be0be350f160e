"""Measurement code of the decision, timing and C_V1 overlap benches, on known-answer decks."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import run_deck  # noqa: E402


# Decision margin: eight comparators at 0.3 us, one at 0.6 us and 0.9 us, CLK high 1.8 us

@pytest.mark.parametrize("name", ["timing_second_worse.sp", "timing_first_worse.sp"])
def test_margin_worst_of_both_orders(name):
    figures = run_deck(name)
    assert figures["decision_margin_us"] == pytest.approx(0.9, abs=1e-3)
    assert figures["decision_latest_us"] == pytest.approx(0.9, abs=1e-3)


def test_margin_withheld_without_decision():
    figures = run_deck("timing_no_decision.sp")
    assert "decision_margin_us" not in figures


def test_margin_withheld_when_truncated():
    figures = run_deck("timing_truncated.sp")
    assert "decision_margin_us" not in figures


# C_V1 overlap: gaps of 2 ns and 3 ns in one clock, overlaps of 1 ns in the other

@pytest.mark.parametrize("name", ["v1_overlap_second_worse.sp", "v1_overlap_first_worse.sp"])
def test_overlap_worst_of_both_orders(name):
    figures = run_deck(name)
    assert figures["v1_overlap_on_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["v1_overlap_off_ns"] == pytest.approx(1.0, abs=0.01)


def test_overlap_withheld_without_drive():
    figures = run_deck("v1_overlap_idle.sp")
    assert "v1_overlap_on_ns" not in figures
    assert "v1_overlap_off_ns" not in figures


def test_overlap_gaps_are_negative():
    figures = run_deck("v1_overlap_gaps.sp")
    assert figures["v1_overlap_on_ns"] == pytest.approx(-2.0, abs=0.01)
    assert figures["v1_overlap_off_ns"] == pytest.approx(-3.0, abs=0.01)


# Repeated decisions: two cycles of comp_pre (5 ns) and comp_sa (20 ns, 30 ns), signs +1 then -1

def test_decisions_agree():
    figures = run_deck("decision_agree.sp")
    assert figures["decision_mismatches"] == 0
    assert figures["decision_slowest_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["decision_slowest_ref_ns"] == pytest.approx(30.0, abs=0.01)


def test_decision_differs_between_runs():
    figures = run_deck("decision_flipped.sp")
    assert figures["decision_mismatches"] == 1
    assert figures["decision_slowest_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["decision_slowest_ref_ns"] == pytest.approx(40.0, abs=0.01)


def test_decision_against_input_sign():
    figures = run_deck("decision_wrong_sign.sp")
    assert figures["decision_mismatches"] == 1


def test_frozen_decision_counts_and_withholds_delay():
    figures = run_deck("decision_frozen.sp")
    assert figures["decision_mismatches"] == 1
    assert "decision_slowest_ns" not in figures


def test_unread_decision_counts_as_not_made():
    # the second comp_sa decision is latched 1 us after its clock, past the end of the runs
    figures = run_deck("decision_unread.sp")
    assert figures["decision_mismatches"] == 1
    assert "decision_slowest_ns" not in figures


def test_decisions_withheld_when_truncated():
    figures = run_deck("decision_truncated.sp")
    assert not any(name.startswith("decision_") for name in figures)


# Idle currents: 50 nA and 20 nA in the low phase, 10 uA outside it

def test_idle_currents_in_the_low_phase():
    figures = run_deck("idle_window.sp")
    assert figures["idle_timing_na"] == pytest.approx(50.0, rel=1e-3)
    assert figures["idle_array_na"] == pytest.approx(20.0, rel=1e-3)


def test_idle_withheld_when_truncated():
    figures = run_deck("idle_truncated.sp")
    assert "idle_timing_na" not in figures
    assert "idle_array_na" not in figures


# Solver step guard: a CK1 window opened by DBCK1, 0.5 ns while the latches integrate, 0.2 ns
# while they regenerate, and shut by the decisions

def test_step_guard_window():
    figures = run_deck("step_guard_window.sp")
    assert figures["coarse_step_ns"] <= 5.0
    assert figures["approach_step_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["fine_step_ns"] <= 0.201
    assert figures["after_step_ns"] == pytest.approx(10.0, abs=0.01)


def test_step_guard_stays_open_without_decision():
    figures = run_deck("step_guard_undecided.sp")
    assert figures["approach_step_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["fine_step_ns"] <= 0.201
    assert figures["after_step_ns"] <= 0.201


def test_step_guard_sequence_window():
    figures = run_deck("step_guard_sequence.sp")
    assert figures["sequence_step_ns"] <= 10.01
    assert figures["after_step_ns"] == pytest.approx(40.0, abs=0.01)
