# ----------------------------------------------------------------------------
# test_startup.py  start-up case figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comrel import measure, simulate, startup

STOP = 23e-6
VC = 0.068


def start_table(vdd=1.8, step=0.2e-9, dead=(), runts=(), shift=0.05e-6, restart=None):
    """A 4 MHz clock from 5.5 us, stopped over each dead span and pulled low
    over each runt span; shift moves the clock's phase."""
    time = np.arange(0.0, STOP, step)
    supply = np.interp(time, [0, 5e-6, 16e-6, 16.2e-6, 17e-6, 18e-6, STOP],
                       [0, vdd, vdd, 0.4, 0.4, vdd, vdd])
    phase = ((time - shift) * 4e6) % 1.0
    if restart is not None:
        phase = np.where(time >= restart, ((time - restart) * 4e6) % 1.0, phase)
    clk = np.where((phase < 0.5) & (time > 5.5e-6), vdd, 0.0)
    for begin, end in dead:
        clk[(time > begin) & (time < end)] = 0.0
    for begin, end in runts:
        clk[(time > begin) & (time < end)] = vdd - clk[(time > begin) & (time < end)]
    vref = np.full_like(time, 0.6)
    return {"time": time, "v(clk)": clk, "v(vdd)": supply, "v(en)": supply, "v(vref)": vref,
            "v(xdut.c1)": np.full_like(time, 0.4), "v(xdut.c2)": np.full_like(time, 0.5),
            "v(xdut.vth)": simulate.divider_ratio() * vref - VC,
            "v(xdut.trim)": np.zeros_like(time)}


def values(figures, name):
    return [value for key, value in figures if key == name]


def test_each_case_from_its_own_start():
    # rises at 0.05 us + k 0.25 us; the clock is stopped over the EN-low
    # spans, the first drop and the brown-out
    table = start_table(dead=[(7.8e-6, 9.2e-6), (10.0e-6, 10.45e-6), (16e-6, 18.45e-6)])
    ramp, enable, drop, charged, brownout, pulse = values(startup.figures(table, 1.8),
                                                          "startup_us")
    # a cycle completes at the second rise after the case's origin
    assert ramp == pytest.approx(5.80 - 4.5, abs=0.01)
    assert enable == pytest.approx(9.55 - 8.8, abs=0.01)
    assert drop == pytest.approx(10.80 - 10.3, abs=0.01)
    assert charged == pytest.approx(14.80 - 14.503, abs=0.01)
    back = 17.0 + (0.9 * 1.8 - 0.4) / 1.4
    assert brownout == pytest.approx(18.80 - back, abs=0.01)
    assert pulse == pytest.approx(21.55 - 21.2, abs=0.01)


def test_states_and_vc_are_reported():
    figures = dict((name, value) for name, value in startup.figures(start_table(), 1.8)
                   if name not in ("startup_us", "phase_pct"))
    assert figures["charged_c1_mv"] == pytest.approx(400.0)
    assert figures["charged_c2_mv"] == pytest.approx(500.0)
    assert figures["trim_high_after_ramp"] == 0.0
    assert figures["settled_half_period_ns"] == pytest.approx(125.0, abs=0.1)
    assert figures["ramp_first_cycle_vc_mv"] == pytest.approx(1e3 * VC)
    assert figures["pulse_end_vc_mv"] == pytest.approx(1e3 * VC)


def test_whole_phases_pass():
    figures = startup.figures(start_table(), 1.8)
    assert min(values(figures, "phase_pct")) == pytest.approx(100.0, abs=0.5)
    assert len(values(figures, "phase_pct")) == 6


def test_a_runt_is_found_in_its_own_case():
    # a 15 ns pulse in the low phase from 18.925 to 19.05 us
    table = start_table(runts=[(19.01e-6, 19.025e-6)])
    figures = dict(startup.figures(table, 1.8))
    assert figures["brownout_shortest_phase_pct"] == pytest.approx(100 * 15 / 125, abs=0.5)
    assert figures["pulse_shortest_phase_pct"] == pytest.approx(100.0, abs=0.5)
    assert min(values(startup.figures(table, 1.8), "phase_pct")) < 40.0


def test_a_glitch_while_the_supply_collapses_is_left_out():
    # a 3 ns pulse at 16.1 us, with the supply falling through 1.4 V, and the
    # same pulse at 19.01 us with the supply valid
    table = start_table(runts=[(16.1e-6, 16.103e-6)])
    assert min(values(startup.figures(table, 1.8), "phase_pct")) > 99.0
    table = start_table(runts=[(19.01e-6, 19.013e-6)])
    assert min(values(startup.figures(table, 1.8), "phase_pct")) < 3.0


def test_the_phase_cut_by_the_forced_charge_is_left_out():
    # the low phase in progress ends at 14.51 us, after the charge, and the
    # clock runs on from there
    table = start_table(restart=14.51e-6)
    assert min(values(startup.figures(table, 1.8), "phase_pct")) > 99.0


def test_a_runt_after_the_forced_charge_counts():
    table = start_table(restart=14.51e-6, runts=[(14.52e-6, 14.53e-6)])
    assert dict(startup.figures(table, 1.8))["charged_shortest_phase_pct"] < 40.0


def test_drops_must_cover_both_phases():
    # shifted so that every drop lands in a high phase
    with pytest.raises(measure.MeasureError):
        startup.figures(start_table(shift=-0.025e-6), 1.8)


def test_trim_mode_after_the_ramp_is_flagged():
    table = start_table()
    table["v(xdut.trim)"][table["time"] > 20e-6] = 1.8
    assert dict(startup.figures(table, 1.8))["trim_high_after_ramp"] == 1.0


def test_supply_that_never_comes_back_fails():
    table = start_table()
    table["v(vdd)"] = np.minimum(table["v(vdd)"], np.where(table["time"] > 16e-6, 0.4, 1.8))
    with pytest.raises(measure.MeasureError):
        startup.figures(table, 1.8)
