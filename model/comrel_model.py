# ----------------------------------------------------------------------------
# comrel_model.py  frequency, spread and jitter of the oscillator
# ----------------------------------------------------------------------------
"""The oscillator's equations, one function a term, as the COMREL architecture
names them (sections 1, 5.10, 5.11 and 9). Every input comes from a block run;
nothing here is a figure of the design."""

import numpy as np

BOLTZMANN = 1.380649e-23

# Noise below this frequency is wander over a millisecond or more, which a
# period measurement does not see as jitter.
JITTER_LOW_HZ = 1.0e3


class ModelError(ValueError):
    """An input that the model cannot use."""


def _positive(**values):
    for name, value in values.items():
        if not np.all(np.isfinite(value)) or np.any(np.asarray(value) <= 0):
            raise ModelError(f"{name} must be finite and positive, not {value}")


# ---------------------------------------------------------------- frequency
def threshold(a, vref, vc, kick=0.0):
    """VTH = a VREF - Vc, plus the comparators' kick on VTH at the crossing."""
    return a * vref - vc + kick


def replica_resistance(rext, trim_error, replica_ratio=1.0):
    """Rrep = Rext (1 + trim error), times the replica at temperature over the bank at 27 C."""
    return rext * (1.0 + trim_error) * replica_ratio


def charging_current(k, vref, rrep, vos=0.0):
    """I = k VREF / Rrep, with the replica top at VREF plus the OTA's offset."""
    return k * (vref + vos) / rrep


def ramp_time(c, vth, current):
    return c * vth / current


def half_period(c, vth, current, td):
    return ramp_time(c, vth, current) + td


def frequency(c, rrep, a, vc, vref, k, td, kick=0.0, vos=0.0):
    """f = 1 / (2 (C Rrep (a - Vc/VREF) / k + td))."""
    _positive(c=c, rrep=rrep, a=a, vref=vref, k=k)
    vth = threshold(a, vref, vc, kick)
    _positive(vth=vth)
    current = charging_current(k, vref, rrep, vos)
    return 1.0 / (2.0 * half_period(c, vth, current, td))


def ramp_capacitance(voltages, capacitances):
    """Charge over voltage of the ramp node from 0 to VTH, C(v) averaged."""
    voltages = np.asarray(voltages, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if voltages.size < 2 or np.any(np.diff(voltages) <= 0):
        raise ModelError("ramp capacitance needs rising voltages, at least two")
    _positive(capacitances=capacitances)
    return np.trapezoid(capacitances, voltages) / (voltages[-1] - voltages[0])


def error_pct(model_hz, transistor_hz):
    _positive(model_hz=model_hz, transistor_hz=transistor_hz)
    return 100.0 * (model_hz / transistor_hz - 1.0)


# ---------------------------------------------------------------- spread
# Each function gives the relative change of f for a relative or absolute
# error of one term, at the operating point of the nominal die.

def ramp_share(c, vth, current, td):
    """Fraction of the half period that the ramp takes."""
    ramp = ramp_time(c, vth, current)
    return ramp / (ramp + td)


def sensitivities(c, vth, current, td, a, vref, vc):
    """df/f for a unit error of each term, as a dictionary."""
    share = ramp_share(c, vth, current, td)
    return {
        # one comparator's offset, volts; it moves one half period of two
        "comparator_offset": -0.5 * share / vth,
        "k": share,
        "a": -share * a * vref / vth,
        "vc": share * vc / vth,
        "replica_match": -share,
        "rext_mirror": -share,
        "sa_offset": share / vref,
        # One input pair serves the trim and the run, so its offset moves the
        # bank and the replica alike and leaves the current at VREF/Rext.
        "ota_offset": 0.0,
        # one capacitor of two, relative
        "capacitor": -0.5 * share,
        "quantization": -share,
    }


def die_frequencies(nominal_hz, sigmas, sensitivity, quantization_step, dies, seed):
    """Frequency of each model die: Gaussian terms, and a uniform trim step.

    sigmas are one-sigma errors of the terms; the two comparators and the two
    capacitors are drawn apart.
    """
    if dies < 1:
        raise ModelError("at least one die")
    missing = sorted(set(sigmas) - set(sensitivity))
    if missing:
        raise ModelError(f"no sensitivity for {', '.join(missing)}")
    generator = np.random.default_rng(seed)
    relative = np.zeros(dies)
    for name in sorted(sigmas):
        sigma = sigmas[name]
        if not np.isfinite(sigma) or sigma < 0:
            raise ModelError(f"sigma of {name} must be finite and not negative")
        draws = 2 if name in ("comparator_offset", "capacitor") else 1
        for _ in range(draws):
            relative += sensitivity[name] * generator.normal(0.0, sigma, dies)
    relative += sensitivity["quantization"] * generator.uniform(
        -0.5 * quantization_step, 0.5 * quantization_step, dies)
    return nominal_hz * (1.0 + relative)


def term_sigma_pct(sigmas, sensitivity):
    """Sigma of f in percent from each term alone."""
    return {name: 100.0 * abs(sensitivity[name]) * sigmas[name]
            * (np.sqrt(2.0) if name in ("comparator_offset", "capacitor") else 1.0)
            for name in sorted(sigmas)}


def yield_pct(frequencies, target_hz, window_pct):
    error = 100.0 * (np.asarray(frequencies) / target_hz - 1.0)
    return 100.0 * np.mean(np.abs(error) <= window_pct)


# ---------------------------------------------------------------- jitter
def _band(freq, *spectra):
    freq = np.asarray(freq, dtype=float)
    keep = freq >= JITTER_LOW_HZ
    if keep.sum() < 2:
        raise ModelError("noise spectrum holds fewer than two points above the band's start")
    return (freq[keep],) + tuple(np.asarray(spectrum, dtype=float)[keep] for spectrum in spectra)


def comparator_noise_v(freq, output_density, input_density):
    """Input-referred rms noise, shaped by the comparator's own response."""
    freq, output_density, input_density = _band(freq, output_density, input_density)
    gain = output_density[0] / input_density[0]
    return np.sqrt(np.trapezoid(output_density ** 2, freq)) / gain


def threshold_noise_v(freq, threshold_density, comparator_freq, output_density, input_density):
    """VTH noise through the comparator's response, normalised to its low-frequency gain."""
    comparator_freq, output_density, input_density = _band(comparator_freq, output_density,
                                                           input_density)
    gain = output_density / input_density
    shape = np.interp(freq, comparator_freq, gain / gain[0], right=0.0)
    freq, threshold_density, shape = _band(freq, threshold_density, shape)
    return np.sqrt(np.trapezoid((threshold_density * shape) ** 2, freq))


def source_charge_c(freq, current_density, ramp_seconds):
    """rms charge of the source's noise integrated over one ramp."""
    freq, current_density = _band(freq, current_density)
    window = (np.sin(np.pi * freq * ramp_seconds) / (np.pi * freq)) ** 2
    return np.sqrt(np.trapezoid(current_density ** 2 * window, freq))


def ktc_v(kelvin, c):
    """The textbook kT/C, beside the figure from .noise."""
    return np.sqrt(BOLTZMANN * kelvin / c)


def crossing_jitter_s(noise_v, slope_v_per_s):
    _positive(slope=slope_v_per_s)
    return noise_v / slope_v_per_s


def period_jitter_s(terms):
    """Two independent half periods, each with every term once."""
    return np.sqrt(2.0 * sum(term ** 2 for term in terms))
