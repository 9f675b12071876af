# ----------------------------------------------------------------------------
# post.py  figures from the tables that the decks write
# ----------------------------------------------------------------------------
"""Run as ``python3 -m comrel.post BENCH`` after a deck; prints name = value."""

import os
import sys
from pathlib import Path

import numpy as np

from comrel import measure, simulate
from comrel.spicedata import read_table

# ---------------------------------------------------------------- windows
# Times follow the stimulus of each deck in benches/ and of comrel/supply.py.
OSC_WINDOW = simulate.OSC_WINDOW
SUPPLY_WINDOWS = {1.8: OSC_WINDOW, 1.62: (5.6e-6, 7.0e-6), 1.98: (8.2e-6, 9.6e-6)}
OSC_COLUMNS = ["time"] + simulate.OSC_SAVES


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def window(table, column, start, stop):
    keep = (table["time"] >= start) & (table["time"] <= stop)
    return table["time"][keep], table[column][keep]


# ---------------------------------------------------------------- benches
def osc(folder, vdd):
    table = read_table(folder / "osc.txt", OSC_COLUMNS)
    vc_change = simulate.window_vc_change(table, vdd, *OSC_WINDOW)
    time, clk = window(table, "v(clk)", *OSC_WINDOW)
    period, duty = measure.period_stats(time, clk, vdd, cycles=3)
    return [("freq_mhz", 1e-6 / period), ("duty_pct", 100.0 * duty),
            ("vc_change_pct", vc_change)]


def supply(path):
    """Frequency at each supply level of a stepped run, and the change."""
    table = read_table(path, OSC_COLUMNS)
    freq, figures = {}, []
    for volts, (start, stop) in SUPPLY_WINDOWS.items():
        freq[volts], vc_change = simulate.window_figures(table, volts, start, stop)
        figures.append((f"vc_change_{volts:.2f}v_pct".replace(".", "p", 1), vc_change))
    spread = max(freq.values()) - min(freq.values())
    figures += [(f"freq_{volts:.2f}v_mhz".replace(".", "p", 1), f * 1e-6)
                for volts, f in sorted(freq.items())]
    return figures + [("change_pct", 100.0 * spread / freq[1.8])]


def idd(folder, vdd):
    table = read_table(folder / "idd.txt", OSC_COLUMNS + ["i(vsupply)"])
    vc_change = simulate.window_vc_change(table, vdd, *OSC_WINDOW)
    rises = measure.crossings(table["time"], table["v(clk)"], 0.5 * vdd, rising=True)
    rises = rises[(rises >= OSC_WINDOW[0]) & (rises <= OSC_WINDOW[1])]
    time, current = window(table, "i(vsupply)", rises[0], rises[-1])
    average = -np.trapezoid(current, time) / (time[-1] - time[0])
    return [("idd_ua", 1e6 * average), ("vc_change_pct", vc_change)]


BANK_CODES = (0, 64, 127)


def bank_at(codes, resistance, wanted=BANK_CODES):
    """Bank resistance in kohm at each wanted code, as (name, value) figures."""
    codes = np.asarray(codes)
    resistance = np.asarray(resistance, dtype=float)
    if codes.shape != resistance.shape:
        raise measure.MeasureError("codes and resistance must be equal arrays")
    figures = []
    for code in wanted:
        rows = np.flatnonzero(codes == code)
        if rows.size != 1:
            raise measure.MeasureError(f"code {code} is not in the sweep exactly once")
        value = resistance[rows[0]]
        if not np.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"bank resistance at code {code} is not positive")
        figures.append((f"rbank{code}_kohm", 1e-3 * float(value)))
    return figures


def match(folder, vdd):
    table = read_table(folder / "match.txt", ("v-sweep", "mismatch", "rbank"))
    codes = np.rint(table["v-sweep"]).astype(int)
    if not np.array_equal(codes, np.arange(128)):
        raise measure.MeasureError("the sweep does not cover codes 0 to 127")
    code, worst = measure.worst_code(codes, table["mismatch"])
    largest, smallest = measure.bank_steps(table["rbank"])
    return [("mismatch_pct", worst), ("worst_code", code),
            ("max_step_pct", largest), ("min_step_pct", smallest)] + \
        bank_at(codes, table["rbank"])


BENCHES = {"osc": osc, "idd": idd, "match": match}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m comrel.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    figures = BENCHES[argv[1]](run_dir(), corner_vdd())
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
