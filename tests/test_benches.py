# ----------------------------------------------------------------------------
# test_benches.py  trim, frequency and drift bench arithmetic
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comrel import drift, freq, measure, trim


def trim_table(code, done=1.8, vdd=1.8):
    time = np.linspace(0, 25e-6, 2501)
    table = {"time": time, "v(trim_done)": np.full_like(time, done),
             "v(trim_fail)": np.zeros_like(time)}
    for index, pin in enumerate(trim.RESULT_PINS):
        bit = (code >> (6 - index)) & 1
        table[pin] = np.full_like(time, vdd * bit)
    clk_phase = (time - 0.5e-6) % 1e-6
    table["v(trim_clk)"] = np.where(clk_phase < 0.5e-6, vdd, 0.0)
    strobe = np.zeros_like(time)
    for step in range(7):
        start = 11.0e-6 + 2e-6 * step
        strobe[(time >= start) & (time < start + 1e-6)] = vdd
    table["v(xdut.strobe)"] = strobe
    table["v(vref)"] = np.full_like(time, 0.6)
    table["v(rext)"] = 0.6 + 1e-3 * np.sin(time * 1e6)
    return table


def test_trim_result_reads_msb_first():
    assert trim.trim_result(trim_table(97), 1.8) == (97, 0)


def test_trim_result_needs_done():
    with pytest.raises(measure.MeasureError):
        trim.trim_result(trim_table(97, done=0.0), 1.8)


def test_strobe_errors_count_and_values():
    before, after = trim.strobe_errors(trim_table(64), 1.8)
    assert len(before) == len(after) == 7
    assert before[0] == pytest.approx(1e3 * 1e-3 * np.sin(11.0), abs=0.05)


def test_parse_value_once():
    assert trim.parse_value("rbank_ohm = 1.003e4\n", "rbank_ohm") == pytest.approx(10030.0)
    with pytest.raises(measure.MeasureError):
        trim.parse_value("rbank_ohm = 1\nrbank_ohm = 2\n", "rbank_ohm")
    with pytest.raises(measure.MeasureError):
        trim.parse_value("nothing here\n", "rbank_ohm")


def test_typical_side_restores_the_capacitance():
    ca, dw, side = 2.3e-15, 0.055, 38.6
    small, large = freq.PROBE_SIDES_UM
    c_small = ca * (small + dw) ** 2
    c_large = ca * (large + dw) ** 2
    corner_side = freq.typical_side(c_small, c_large, side)
    typical = freq.TYPICAL_CA * (side + freq.TYPICAL_DW_UM) ** 2
    assert ca * (corner_side + dw) ** 2 == pytest.approx(typical, rel=1e-9)
    assert corner_side < side


def test_drift_sign():
    assert drift.drift_pct(3.9e6, 4.0e6) == pytest.approx(-2.5)
    assert drift.drift_pct(4.1e6, 4.0e6) == pytest.approx(2.5)


def test_crossed_header_scales_one_sheet(tmp_path, monkeypatch):
    from comrel import crossed

    parameters = tmp_path / "parameters_res_nom.spice"
    parameters.write_text(".param sw_rp1 = {48.2+corner_factor*0.0}\n"
                          ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0} + x\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor=1\n.include {parameters}\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    result = crossed.crossed_header(tmp_path, 0.856, crossed.HIGH_PO, "sheet")
    text = result.read_text()
    assert str(parameters) not in text
    copy = tmp_path / "res_sheet_0.856.spice"
    assert f".include {copy}" in text
    scaled = copy.read_text()
    assert "{278.2000+corner_factor*0.0}" in scaled
    assert "{48.2+corner_factor*0.0}" in scaled

    generic = crossed.crossed_header(tmp_path, 0.873, crossed.GENERIC_PO, "generic").read_text()
    scaled = (tmp_path / "res_generic_0.873.spice").read_text()
    assert str(tmp_path / "res_generic_0.873.spice") in generic
    assert "{42.0786+corner_factor*0.0}" in scaled
    assert "{325.0+corner_factor*0.0}" in scaled


def test_crossed_header_needs_the_parameter_file(tmp_path, monkeypatch):
    from comrel import crossed

    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(measure.MeasureError):
        crossed.crossed_header(tmp_path, 0.856, crossed.HIGH_PO, "sheet")


FF_HEADER = """* run at ff, 1.98 V, 85 C, res low, cap low
.include /kit/combined/continuous/parameters_fet_ff.spice
.include /kit/combined/continuous/parameters_res_low.spice
.include /kit/combined/continuous/parameters_cap_low.spice
.include /kit/combined/continuous/models_resistors.spice
.include /kit/combined/rescap/res_low__cap_low.spice
.include /kit/combined/rescap/res_low__cap_low__lin.spice
.temp 85
"""


def test_high_passives_header_moves_every_passive_file(tmp_path, monkeypatch):
    from comrel import crossdrift

    header = tmp_path / "header.spice"
    header.write_text(FF_HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = crossdrift.high_passives_header(tmp_path).read_text()
    assert "low" not in text.replace("res low, cap low", "")
    for name in ("continuous/parameters_res_high.spice", "continuous/parameters_cap_high.spice",
                 "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice",
                 "continuous/parameters_fet_ff.spice", "continuous/models_resistors.spice"):
        assert f".include /kit/combined/{name}\n" in text


@pytest.mark.parametrize("change", [("parameters_cap_low.spice\n", "\n"),
                                    ("res_low__cap_low__lin.spice\n",
                                     "res_low__cap_low__lin.spice\n"
                                     ".include /kit/combined/rescap/res_low__cap_low__lin.spice\n")])
def test_high_passives_header_needs_each_file_once(tmp_path, monkeypatch, change):
    from comrel import crossdrift, simulate

    header = tmp_path / "header.spice"
    header.write_text(FF_HEADER.replace(*change))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(simulate.SimulationError):
        crossdrift.high_passives_header(tmp_path)
