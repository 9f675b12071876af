# ----------------------------------------------------------------------------
# test_startup.py  start-up case figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comrel import measure, startup


def start_table(vdd=1.8, stop=31e-6, step=0.2e-9, dead=()):
    time = np.arange(0.0, stop, step)
    supply = np.interp(time, [0, 5e-6, 14e-6, 14.2e-6, 15e-6, 16e-6, stop],
                       [0, vdd, vdd, 0.4, 0.4, vdd, vdd])
    phase = (time * 4e6) % 1.0
    clk = np.where((phase < 0.5) & (time > 5.5e-6), vdd, 0.0)
    for begin, end in dead:
        clk[(time > begin) & (time < end)] = 0.0
    return {"time": time, "v(clk)": clk, "v(vdd)": supply, "v(vref)": np.full_like(time, 0.6),
            "v(xdut.c1)": np.full_like(time, 0.4), "v(xdut.c2)": np.full_like(time, 0.5),
            "v(xdut.vth)": np.full_like(time, 0.15), "v(xdut.trim)": np.zeros_like(time)}


def startup_values(figures):
    return [value for name, value in figures if name == "startup_us"]


def test_each_case_from_its_own_start():
    # clock stopped from 9 to 11.1 us and from 14 to 17.3 us
    table = start_table(dead=[(9e-6, 11.1e-6), (14e-6, 17.3e-6)])
    values = startup_values(startup.figures(table, 1.8))
    assert len(values) == 5
    ramp, enable, brownout, charged, pulse = values
    # a cycle completes at the second rise, 0.25 us after the first
    assert ramp == pytest.approx(5.75 - 4.5, abs=0.01)
    assert enable == pytest.approx(11.25 - 10.0, abs=0.01)
    back = 15.0 + (0.9 * 1.8 - 0.4) / 1.4
    assert brownout == pytest.approx(17.5 - back, abs=0.01)
    assert charged == pytest.approx(19.5 - 19.003, abs=0.01)
    assert pulse == pytest.approx(27.5 - 27.2, abs=0.01)


def test_charged_state_is_reported():
    figures = dict((name, value) for name, value in startup.figures(start_table(), 1.8)
                   if name != "startup_us")
    assert figures["charged_c1_mv"] == pytest.approx(400.0)
    assert figures["charged_c2_mv"] == pytest.approx(500.0)
    assert figures["trim_high_after_ramp"] == 0.0
    # 23/80 of 600 mV less 150 mV
    assert figures["ramp_first_cycle_vc_mv"] == pytest.approx(22.5)
    assert figures["pulse_3us_vc_mv"] == pytest.approx(22.5)


def test_trim_mode_after_the_ramp_is_flagged():
    table = start_table()
    table["v(xdut.trim)"][table["time"] > 20e-6] = 1.8
    assert dict(startup.figures(table, 1.8))["trim_high_after_ramp"] == 1.0


def test_supply_that_never_comes_back_fails():
    table = start_table()
    table["v(vdd)"] = np.minimum(table["v(vdd)"], np.where(table["time"] > 14e-6, 0.4, 1.8))
    with pytest.raises(measure.MeasureError):
        startup.figures(table, 1.8)
