# ----------------------------------------------------------------------------
# test_model.py  model equations and the model bench's inputs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comrel import measure, model as bench
from model import comrel_model as model

# Known die: 3 pF, 10 kohm, a = 1/4, k = 1/16, VREF = 0.6 V.
DIE = dict(c=3e-12, rrep=10e3, a=0.25, vc=0.0, vref=0.6, k=1 / 16, td=0.0)


def test_frequency_known_answer():
    # half period C Rrep a / k = 3p * 10k * 0.25 * 16 = 120 ns
    assert model.frequency(**DIE) == pytest.approx(1 / 240e-9, rel=1e-12)


def test_vc_lowers_the_threshold():
    # a - Vc/VREF = 0.25 - 0.015/0.6 = 0.225, so 108 ns a half period
    die = dict(DIE, vc=0.015)
    assert model.frequency(**die) == pytest.approx(1 / 216e-9, rel=1e-12)


def test_delay_kick_and_offset():
    assert model.frequency(**dict(DIE, td=10e-9)) == pytest.approx(1 / 260e-9, rel=1e-12)
    # a kick of 15 mV adds to VTH, an OTA offset of 6 mV adds 1% to the current
    assert model.frequency(**DIE, kick=0.015) == pytest.approx(1 / 264e-9, rel=1e-12)
    assert model.frequency(**DIE, vos=0.006) == pytest.approx(1.01 / 240e-9, rel=1e-12)


def test_replica_resistance():
    assert model.replica_resistance(10e3, 0.002, 1.01) == pytest.approx(10e3 * 1.002 * 1.01)


def test_sensitivities_match_the_equation():
    die = dict(DIE, vc=0.02, td=8e-9)
    vth = model.threshold(die["a"], die["vref"], die["vc"])
    current = model.charging_current(die["k"], die["vref"], die["rrep"])
    slopes = model.sensitivities(die["c"], vth, current, die["td"], die["a"], die["vref"],
                                 die["vc"])
    nominal = model.frequency(**die)
    step = 1e-6

    def relative(**change):
        return (model.frequency(**dict(die, **change)) / nominal - 1) / step

    assert slopes["k"] == pytest.approx(relative(k=die["k"] * (1 + step)), rel=1e-4)
    assert slopes["a"] == pytest.approx(relative(a=die["a"] * (1 + step)), rel=1e-4)
    assert slopes["vc"] == pytest.approx(relative(vc=die["vc"] * (1 + step)), rel=1e-4)
    assert slopes["replica_match"] == pytest.approx(relative(rrep=die["rrep"] * (1 + step)),
                                                    rel=1e-4)
    # one comparator's offset moves one half period of the two
    assert slopes["comparator_offset"] == pytest.approx(0.5 * relative(kick=step), rel=1e-4)


def test_ramp_capacitance_is_the_mean():
    assert model.ramp_capacitance([0, 0.1, 0.2], [2e-12, 3e-12, 4e-12]) == pytest.approx(3e-12)
    with pytest.raises(model.ModelError):
        model.ramp_capacitance([0, 0.2, 0.1], [2e-12, 3e-12, 4e-12])


def test_missing_or_bad_input_fails():
    with pytest.raises(model.ModelError):
        model.frequency(**dict(DIE, c=-3e-12))
    with pytest.raises(model.ModelError):
        model.frequency(**dict(DIE, k=float("nan")))
    with pytest.raises(model.ModelError):
        model.frequency(**dict(DIE, vc=0.2))
    with pytest.raises(model.ModelError):
        model.die_frequencies(4e6, {"k": 0.01, "unknown": 0.01}, {"k": 1.0, "quantization": 1.0},
                              0.0, 10, 1)


def test_dies_without_spread_all_pass():
    slopes = dict(k=1.0, quantization=-1.0)
    dies = model.die_frequencies(4e6, {"k": 0.0}, slopes, 0.0, 200, 1)
    assert np.all(dies == 4e6)
    assert model.yield_pct(dies, 4e6, 2.0) == 100.0


def test_dies_spread_and_fixed_seed():
    slopes = dict(k=1.0, quantization=-1.0)
    first = model.die_frequencies(4e6, {"k": 0.01}, slopes, 0.0, 20000, 7)
    second = model.die_frequencies(4e6, {"k": 0.01}, slopes, 0.0, 20000, 7)
    assert np.array_equal(first, second)
    assert np.std(first) / 4e6 == pytest.approx(0.01, rel=0.03)
    # within 2% at a sigma of 1% is 95.4%
    assert model.yield_pct(first, 4e6, 2.0) == pytest.approx(95.4, abs=0.6)


def test_white_source_charge():
    # the variance of a white current integrated over T is S T / 2
    freq = np.logspace(0, 11, 20001)
    density = np.full_like(freq, 1e-12)
    charge = model.source_charge_c(freq, density, 100e-9)
    assert charge == pytest.approx(np.sqrt(1e-24 * 100e-9 / 2), rel=0.01)


def test_single_pole_comparator_noise():
    # white input noise through one pole: rms = e sqrt(pi/2 fp)
    freq = np.logspace(0, 12, 40001)
    pole = 10e6
    gain = 100 / np.sqrt(1 + (freq / pole) ** 2)
    inputs = np.full_like(freq, 30e-9)
    noise = model.comparator_noise_v(freq, inputs * gain, inputs)
    assert noise == pytest.approx(30e-9 * np.sqrt(np.pi / 2 * pole), rel=0.01)


def test_period_jitter_adds_two_half_periods():
    assert model.period_jitter_s([3e-12, 4e-12]) == pytest.approx(5e-12 * np.sqrt(2))


def test_mismatch_record_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.read_mismatch(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# comment\nterm,sigma,source\nk,not-a-number,x\n")
    with pytest.raises(measure.MeasureError):
        bench.read_mismatch(garbled)
    short = tmp_path / "short.csv"
    short.write_text("term,sigma,source\nk,0.003,x\n")
    with pytest.raises(measure.MeasureError):
        bench.read_mismatch(short)


def test_block_parameters_must_exist():
    with pytest.raises(measure.MeasureError):
        bench.block_body(bench.LOOP_DECK, {"absent": 1})
    title, body = bench.block_body(bench.LOOP_DECK, {"code": 99})
    assert ".param code=99 " in body
    assert "$ROOT/circuits" not in body
