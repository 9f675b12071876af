# ----------------------------------------------------------------------------
# measure.py  clock, trim and mismatch figures
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    """A waveform or a value does not support the figure asked for."""


# ---------------------------------------------------------------- edges
def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal crosses level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_edges(time, signal, supply, start=0.0):
    """Rising and falling mid-supply edges of a full-swing clock after start.

    An edge counts only where the clock swings below 10% and above 90% of the
    supply around it, so a runt pulse is never taken for a cycle.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    rises = crossings(time, signal, 0.9 * supply, rising=True)
    falls = crossings(time, signal, 0.1 * supply, rising=False)
    rises = rises[rises >= start]
    falls = falls[falls >= start]
    return rises, falls


def period_stats(time, signal, supply, start=0.0, cycles=4):
    """Mean period and duty cycle over the full cycles after start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples after the start time")
    t, v = time[keep], signal[keep]
    mid = 0.5 * supply
    rises = crossings(t, v, mid, rising=True)
    falls = crossings(t, v, mid, rising=False)
    if v.max() < 0.9 * supply or v.min() > 0.1 * supply:
        raise MeasureError("the clock does not swing rail to rail")
    if rises.size < cycles + 1:
        raise MeasureError(f"{rises.size} rising edges, {cycles + 1} needed")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    high = []
    for left, right in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > left) & (falls < right)]
        if fall.size != 1:
            raise MeasureError("a cycle without exactly one falling edge")
        high.append(fall[0] - left)
    duty = float(np.mean(high)) / period
    return period, duty


def frequency(time, signal, supply, start=0.0, cycles=4):
    """Clock frequency in Hz from the full cycles after start."""
    period, _ = period_stats(time, signal, supply, start, cycles)
    return 1.0 / period


def first_full_cycle(time, signal, supply, start=0.0):
    """Time after start at which the first full-swing cycle has completed.

    A full-swing cycle runs from a rise above 90% of the supply, through a
    fall below 10%, to the next rise above 90%.
    """
    rises, falls = clock_edges(time, signal, supply, start)
    for first in rises:
        fall = falls[falls > first]
        if fall.size == 0:
            break
        following = rises[rises > fall[0]]
        if following.size:
            return following[0] - start
    raise MeasureError("no full-swing cycle after the start time")


def mid_edges(time, signal, supply, start=0.0):
    """Times of every mid-supply crossing after start, both ways, in order.

    Neighbouring edges bound one clock phase, so a runt that crosses mid
    supply shows as a short phase.
    """
    rises = crossings(time, signal, 0.5 * supply, rising=True)
    falls = crossings(time, signal, 0.5 * supply, rising=False)
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} clock edges after the start, 3 or more needed")
    return edges


# Vc over the last full cycle of a window may differ from the first by at
# most this, or the window holds a settling threshold.
VC_SETTLED_PCT = 0.5


def vc_change_pct(time, vc, clock, supply, start, stop):
    """Change of Vc from the first to the last full clock cycle of a window.

    Vc is averaged over whole cycles, so the comparators' periodic kick on
    the threshold cancels. Raises when the change exceeds VC_SETTLED_PCT.
    """
    time = np.asarray(time, dtype=float)
    vc = np.asarray(vc, dtype=float)
    if time.shape != vc.shape:
        raise MeasureError("time and Vc must be equal arrays")
    rises = crossings(time, clock, 0.5 * supply, rising=True)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges in the window, 3 or more needed")

    def cycle_mean(left, right):
        keep = (time >= left) & (time <= right)
        if np.count_nonzero(keep) < 2:
            raise MeasureError("too few samples in a clock cycle")
        return np.trapezoid(vc[keep], time[keep]) / (time[keep][-1] - time[keep][0])

    first = cycle_mean(rises[0], rises[1])
    last = cycle_mean(rises[-2], rises[-1])
    if not first > 0:
        raise MeasureError(f"Vc of {first:.4g} V at the window's start is not positive")
    change = 100.0 * (last / first - 1.0)
    if abs(change) > VC_SETTLED_PCT:
        raise MeasureError(f"Vc moved {change:.3g}% over the window, so it was not settled")
    return change


# ---------------------------------------------------------------- trim
def decode_code(levels, supply):
    """Integer code from pin voltages, most significant bit first."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise MeasureError("no code bits")
    code = 0
    for level in levels:
        if 0.2 * supply < level < 0.8 * supply:
            raise MeasureError(f"code bit at {level:.3f} V is neither 0 nor 1")
        code = 2 * code + int(level >= 0.8 * supply)
    return code


def bank_error_pct(bank_ohm, external_ohm):
    """Bank resistance against the external resistor, in percent."""
    if not (bank_ohm > 0 and external_ohm > 0):
        raise MeasureError("resistances must be positive")
    return 100.0 * (bank_ohm / external_ohm - 1.0)


# ---------------------------------------------------------------- mismatch
def worst_code(codes, values):
    """Code and signed value at the largest magnitude; the first on a tie."""
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or values.size == 0:
        raise MeasureError("codes and values must be equal, non-empty arrays")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite mismatch value")
    index = int(np.argmax(np.abs(values)))
    return int(codes[index]), float(values[index])


def bank_steps(resistance):
    """Largest and smallest step in percent of the bank between neighbouring codes.

    A step is the rise of conductance from one code to the next. The bank must
    be monotonic, so a negative step fails in either direction of the sweep.
    """
    resistance = np.asarray(resistance, dtype=float)
    if resistance.ndim != 1 or resistance.size < 2:
        raise MeasureError("a bank needs two or more codes")
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise MeasureError("bank resistance must be positive and finite")
    steps = 100.0 * (resistance[:-1] / resistance[1:] - 1.0)
    smallest = float(steps.min())
    if smallest < 0:
        code = int(np.argmin(steps))
        raise MeasureError(f"bank not monotonic: {smallest:.4g}% from code {code} to {code + 1}")
    return float(steps.max()), smallest
