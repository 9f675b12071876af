# ----------------------------------------------------------------------------
# test_post.py  bench figures from written tables
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comrel import measure, post, simulate
from comrel.spicedata import DataError, read_table


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def clock(time, frequency, supply=1.8, start=0.0):
    phase = ((time - start) * frequency) % 1.0
    return np.where((phase < 0.5) & (time >= start), supply, 0.0)


def test_read_table_fails_on_garbage(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 abc\n")
    with pytest.raises(DataError):
        read_table(path)
    path.write_text("time v(clk)\n0 0 0\n")
    with pytest.raises(DataError):
        read_table(path)
    with pytest.raises(DataError):
        read_table(tmp_path / "missing.txt")
    path.write_text("time v(clk)\n0 0\n1 0\n")
    with pytest.raises(DataError):
        read_table(path, ("time", "v(vdd)"))


def threshold(time, vc=0.068, a=simulate.divider_ratio(), drift_per_us=0.0):
    """VREF and VTH columns of a macro whose Vc moves at a steady rate."""
    vref = np.full_like(time, 0.6)
    return {"v(vref)": vref, "v(xdut.vth)": a * vref - vc * (1 + drift_per_us * time * 1e6)}


def test_osc_figures(tmp_path):
    time = np.arange(0, 4.4e-6, 0.1e-9)
    write_table(tmp_path / "osc.txt", {"time": time, "v(clk)": clock(time, 4e6),
                                       **threshold(time)})
    figures = dict(post.osc(tmp_path, 1.8))
    assert figures["freq_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert figures["vc_change_pct"] == pytest.approx(0.0, abs=1e-6)


def test_osc_voided_by_a_settling_vc(tmp_path):
    time = np.arange(0, 4.4e-6, 0.1e-9)
    write_table(tmp_path / "osc.txt", {"time": time, "v(clk)": clock(time, 4e6),
                                       **threshold(time, drift_per_us=0.01)})
    with pytest.raises(measure.MeasureError):
        post.osc(tmp_path, 1.8)


def supply_table(path, drift_per_us=0.0):
    time = np.arange(0, 9.6e-6, 0.1e-9)
    frequency = np.where(time < 4.4e-6, 4.00e6, np.where(time < 7.0e-6, 3.96e6, 4.02e6))
    supply = np.where(time < 4.4e-6, 1.8, np.where(time < 7.0e-6, 1.62, 1.98))
    phase = np.cumsum(frequency) * 0.1e-9
    clk = np.where(phase % 1.0 < 0.5, supply, 0.0)
    write_table(path, {"time": time, "v(clk)": clk, **threshold(time, drift_per_us=drift_per_us)})


def test_supply_change_from_three_windows(tmp_path):
    supply_table(tmp_path / "supply.txt")
    figures = dict(post.supply(tmp_path / "supply.txt"))
    assert figures["change_pct"] == pytest.approx(100 * 0.06 / 4.0, rel=0.02)
    assert figures["vc_change_1p62v_pct"] == pytest.approx(0.0, abs=1e-6)


def test_supply_voided_by_a_settling_vc(tmp_path):
    supply_table(tmp_path / "supply.txt", drift_per_us=-0.01)
    with pytest.raises(measure.MeasureError):
        post.supply(tmp_path / "supply.txt")


def test_idd_average(tmp_path):
    time = np.arange(0, 4.4e-6, 0.1e-9)
    write_table(tmp_path / "idd.txt", {"time": time, "v(clk)": clock(time, 4e6),
                                       **threshold(time),
                                       "i(vsupply)": np.full_like(time, -150e-6)})
    assert dict(post.idd(tmp_path, 1.8))["idd_ua"] == pytest.approx(150.0)


def test_idd_averages_whole_cycles(tmp_path):
    time = np.arange(0, 4.4e-6, 0.1e-9)
    clk = clock(time, 4e6)
    current = np.where(clk > 0.9, -200e-6, -100e-6)
    write_table(tmp_path / "idd.txt", {"time": time, "v(clk)": clk, **threshold(time),
                                       "i(vsupply)": current})
    assert dict(post.idd(tmp_path, 1.8))["idd_ua"] == pytest.approx(150.0, rel=1e-3)


def test_match_signed_worst(tmp_path):
    codes = np.arange(128.0)
    mismatch = 0.01 * np.sin(codes)
    mismatch[17] = -0.4
    rbank = 1.0 / (1 / 12.1e3 + codes / (64 * 58.4e3))
    write_table(tmp_path / "match.txt", {"v-sweep": codes, "mismatch": mismatch, "rbank": rbank})
    figures = dict(post.match(tmp_path, 1.8))
    assert figures["mismatch_pct"] == pytest.approx(-0.4)
    assert figures["worst_code"] == 17


def test_match_needs_every_code(tmp_path):
    codes = np.arange(100.0)
    write_table(tmp_path / "match.txt", {"v-sweep": codes, "mismatch": codes * 0,
                                         "rbank": codes + 1})
    with pytest.raises(measure.MeasureError):
        post.match(tmp_path, 1.8)


def test_bank_at_known_codes():
    codes = np.arange(128)
    rbank = 1.0 / (1 / 12.1e3 + codes / (64 * 58.4e3))
    figures = dict(post.bank_at(codes, rbank))
    assert figures["rbank0_kohm"] == pytest.approx(12.1)
    assert figures["rbank64_kohm"] == pytest.approx(1 / (1 / 12.1 + 1 / 58.4))
    assert figures["rbank127_kohm"] == pytest.approx(1 / (1 / 12.1 + 127 / (64 * 58.4)))


def test_bank_at_refuses_bad_tables():
    codes = np.arange(128)
    rbank = np.full(128, 10e3)
    with pytest.raises(measure.MeasureError):
        post.bank_at(codes, -rbank)
    with pytest.raises(measure.MeasureError):
        post.bank_at(codes[:127], rbank[:127])
    with pytest.raises(measure.MeasureError):
        post.bank_at(codes, rbank[:127])
