# ----------------------------------------------------------------------------
# test_measure.py  clock, trim and mismatch figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comrel import measure


def square(frequency, duty, stop, supply=1.8, delay=0.0, step=0.1e-9):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    signal = np.where((phase < duty) & (time >= delay), supply, 0.0)
    return time, signal


# ---------------------------------------------------------------- edges
def test_crossings_of_a_ramp():
    time = np.linspace(0, 1, 11)
    signal = time * 2.0
    assert measure.crossings(time, signal, 0.5, rising=True) == pytest.approx([0.25])
    assert measure.crossings(time, signal, 0.5, rising=False).size == 0


def test_crossings_reject_unequal_arrays():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


def test_period_and_duty_of_a_known_clock():
    time, clk = square(4e6, 0.3, 6e-6)
    period, duty = measure.period_stats(time, clk, 1.8, start=1e-6)
    assert 1.0 / period == pytest.approx(4e6, rel=1e-3)
    assert duty == pytest.approx(0.3, abs=2e-3)


def test_frequency_tells_half_rate():
    time, clk = square(2e6, 0.5, 6e-6)
    assert measure.frequency(time, clk, 1.8, start=1e-6) == pytest.approx(2e6, rel=1e-3)


def test_period_stats_needs_full_swing():
    time, clk = square(4e6, 0.5, 6e-6, supply=0.8)
    with pytest.raises(measure.MeasureError):
        measure.period_stats(time, clk, 1.8)


def test_period_stats_needs_enough_cycles():
    time, clk = square(4e6, 0.5, 0.6e-6)
    with pytest.raises(measure.MeasureError):
        measure.period_stats(time, clk, 1.8)


def test_first_full_cycle_after_a_late_start():
    time, clk = square(4e6, 0.5, 4e-6, delay=1.0e-6)
    # First rise at 1.0 us, next rise at 1.25 us.
    assert measure.first_full_cycle(time, clk, 1.8, start=0.5e-6) == pytest.approx(0.75e-6, abs=1e-9)


def test_first_full_cycle_ignores_a_runt():
    time, clk = square(4e6, 0.5, 4e-6, delay=2.0e-6)
    runt = (time > 0.5e-6) & (time < 0.6e-6)
    clk[runt] = 1.0
    assert measure.first_full_cycle(time, clk, 1.8) == pytest.approx(2.25e-6, abs=1e-9)


def test_first_full_cycle_missing():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.first_full_cycle(time, np.zeros_like(time), 1.8)


# ---------------------------------------------------------------- trim
def test_decode_code_msb_first():
    assert measure.decode_code([1.8, 1.8, 0, 0, 0, 0, 0], 1.8) == 96
    assert measure.decode_code([0, 0, 0, 0, 0, 1.8, 1.8], 1.8) == 3


def test_decode_code_rejects_a_mid_level():
    with pytest.raises(measure.MeasureError):
        measure.decode_code([1.8, 0.9, 0], 1.8)
    with pytest.raises(measure.MeasureError):
        measure.decode_code([], 1.8)


def test_bank_error_sign_and_scale():
    assert measure.bank_error_pct(10.1e3, 10e3) == pytest.approx(1.0)
    assert measure.bank_error_pct(9.8e3, 10e3) == pytest.approx(-2.0)
    with pytest.raises(measure.MeasureError):
        measure.bank_error_pct(0.0, 10e3)


# ---------------------------------------------------------------- mismatch
def test_worst_code_keeps_the_sign_in_both_orders():
    codes = np.array([0, 1, 2])
    assert measure.worst_code(codes, [0.1, -0.3, 0.2]) == (1, -0.3)
    assert measure.worst_code(codes[::-1], [0.2, -0.3, 0.1]) == (1, -0.3)
    assert measure.worst_code(codes, [0.3, -0.1, 0.2]) == (0, 0.3)
    assert measure.worst_code(codes[::-1], [0.2, -0.1, 0.3]) == (0, 0.3)


def test_worst_code_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.worst_code([0, 1], [0.1])
    with pytest.raises(measure.MeasureError):
        measure.worst_code([0, 1], [0.1, float("nan")])


# ---------------------------------------------------------------- bank steps
def test_bank_steps_both_directions():
    conductance = np.array([1.0, 1.01, 1.015, 1.03])
    largest, smallest = measure.bank_steps(1.0 / conductance)
    assert largest == pytest.approx(100 * (1.03 / 1.015 - 1))
    assert smallest == pytest.approx(100 * (1.015 / 1.01 - 1))


def test_bank_steps_fail_on_a_negative_step():
    conductance = np.array([1.0, 1.02, 1.01, 1.03])
    with pytest.raises(measure.MeasureError, match="not monotonic"):
        measure.bank_steps(1.0 / conductance)
    with pytest.raises(measure.MeasureError, match="not monotonic"):
        measure.bank_steps(1.0 / np.array([1.0, 1.01, 1.03, 1.02]))


def test_bank_steps_missing_input():
    with pytest.raises(measure.MeasureError):
        measure.bank_steps([10e3])
    with pytest.raises(measure.MeasureError):
        measure.bank_steps([10e3, float("nan"), 9e3])


# ---------------------------------------------------------------- phases and Vc
def test_mid_edges_of_a_known_clock():
    time, clk = square(4e6, 0.3, 3e-6)
    edges = measure.mid_edges(time, clk, 1.8, start=0.1e-6)
    assert np.diff(edges).min() == pytest.approx(75e-9, abs=0.2e-9)
    assert np.diff(edges).max() == pytest.approx(175e-9, abs=0.2e-9)
    assert edges[0] >= 0.1e-6


def test_mid_edges_find_a_runt():
    time, clk = square(4e6, 0.5, 3e-6)
    clk = np.where((time > 1.01e-6) & (time < 1.02e-6), 0.0, clk)
    assert np.diff(measure.mid_edges(time, clk, 1.8)).min() == pytest.approx(10e-9, abs=0.3e-9)


def test_mid_edges_need_a_clock():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mid_edges(time, np.zeros_like(time), 1.8)


def test_vc_change_of_a_steady_and_a_moving_threshold():
    time, clk = square(4e6, 0.5, 2e-6)
    steady = np.full_like(time, 0.068)
    assert measure.vc_change_pct(time, steady, clk, 1.8, 0.1e-6, 1.9e-6) == pytest.approx(0.0)
    rising = 0.068 * (1 + 0.002 * time * 1e6)
    change = measure.vc_change_pct(time, rising, clk, 1.8, 0.1e-6, 1.9e-6)
    assert change == pytest.approx(0.2 * 1.25, rel=0.03)


def test_vc_change_cancels_a_periodic_kick():
    time, clk = square(4e6, 0.5, 2e-6)
    kick = 0.068 + 0.004 * np.exp(-((time * 4e6) % 1.0) * 20)
    assert abs(measure.vc_change_pct(time, kick, clk, 1.8, 0.1e-6, 1.9e-6)) < 0.01


def test_vc_change_voids_a_settling_window_either_way():
    time, clk = square(4e6, 0.5, 2e-6)
    for sign in (1, -1):
        moving = 0.068 * (1 + sign * 0.006 * time * 1e6)
        with pytest.raises(measure.MeasureError):
            measure.vc_change_pct(time, moving, clk, 1.8, 0.1e-6, 1.9e-6)


def test_vc_change_needs_cycles_and_equal_arrays():
    time, clk = square(4e6, 0.5, 0.4e-6)
    with pytest.raises(measure.MeasureError):
        measure.vc_change_pct(time, np.full_like(time, 0.068), clk, 1.8, 0.0, 0.4e-6)
    with pytest.raises(measure.MeasureError):
        measure.vc_change_pct(time, np.zeros(3), clk, 1.8, 0.0, 0.4e-6)
