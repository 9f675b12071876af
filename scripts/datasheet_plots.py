#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py  frequency and trim plots for the datasheet
# ----------------------------------------------------------------------------
"""python3 scripts/datasheet_plots.py [--workers N] [--corners ...]
[--temperatures ...] [--supplies ...]

Writes the plots to doc/figures and every plotted frequency to
build/datasheet/figures.csv, which it also prints."""

import argparse
import csv
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from sim import prepare  # noqa: E402
from comrel import freq, measure, simulate, trim  # noqa: E402

CORNERS = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
TEMPERATURES = (-40, -10, 27, 55, 85)
SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
TRIM_TEMP = 27
LIMITS_MHZ = (3.72, 4.28)

OUT = ROOT / "build" / "datasheet"
FIGURES = ROOT / "doc" / "figures"
SIZE = (5.0, 3.5)
DPI = 100
STAMP = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


class RunError(RuntimeError):
    """One or more runs failed."""


# ---------------------------------------------------------------- runs
def case_name(corner, vdd, temp):
    return f"{corner}_{temp}C_{vdd:.2f}V".replace("-", "m").replace(".", "p")


def trim_case(corner):
    vdd = CORNERS[corner]
    folder = OUT / f"trim_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder, corner, vdd, TRIM_TEMP)
    table = trim.run_trim("en", "normal", temp=TRIM_TEMP)
    code, fail = trim.trim_result(table, vdd)
    if fail:
        raise measure.MeasureError(f"TRIM_FAIL is high, code {code}")
    return code, table


def macro_case(corner, vdd, temp, code):
    # Header and deck carry the same supply and temperature, so neither
    # .param vdd line can shadow the other.
    folder = OUT / case_name(corner, vdd, temp)
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder, corner, vdd, temp)

    # Each MIM is redrawn to its typical capacitance at the corner, as the
    # freq bench does, because the capacitor spread is stated apart.
    simulate.run("mim", "COMREL MIM capacitance at the corner", freq.MIM_DECK, macro=False)
    log = (folder / "mim.log").read_text()
    side = freq.typical_side(trim.parse_value(log, "c20_farad"),
                             trim.parse_value(log, "c40_farad"), freq.design_side())
    frequency, _ = simulate.oscillator_frequency("macro", code, temp=temp, vdd=vdd, side=side)
    return frequency


def run_all(pool, function, cases):
    """Results by case; raises with every failed case once all have ended."""
    futures = {case: pool.submit(function, *case) for case in cases}
    results, errors = {}, []
    for case, future in futures.items():
        try:
            results[case] = future.result()
        except Exception as error:  # every failure is reported, then fails the script
            label = " ".join(str(part) for part in case)
            errors.append(f"{function.__name__} {label}: {type(error).__name__}: {error}")
    if errors:
        raise RunError("\n".join(errors))
    return results


# ---------------------------------------------------------------- plots
def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE, dpi=DPI)
    return plt, figure, axes


def finish(plt, figure, name, caption):
    figure.text(0.01, 0.01, f"scripts/datasheet_plots.py, {STAMP}, {caption}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    FIGURES.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURES / name)
    plt.close(figure)


def spread(values, unit):
    values = sorted(values)
    if len(values) == 1:
        return f"{values[0]:g} {unit}"
    return f"{values[0]:g} to {values[-1]:g} {unit}"


def plot_temperature(codes, frequency, corners, temperatures):
    plt, figure, axes = new_figure()
    for corner in corners:
        vdd = CORNERS[corner]
        axes.plot(temperatures, [1e-6 * frequency[(corner, vdd, temp)] for temp in temperatures],
                  marker="o", label=f"{corner}, {vdd:.2f} V, code {codes[corner]}")
    for limit in LIMITS_MHZ:
        axes.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Frequency after trim at 27 C, MIM held typical", fontsize=9)
    axes.legend(fontsize=7)
    caption = (f"trim at 27 C, macro at {spread(temperatures, 'C')}, "
               f"{' '.join(corners)}, schematics")
    finish(plt, figure, "freq_temperature.png", caption)


def plot_supply(code, frequency, supplies):
    plt, figure, axes = new_figure()
    axes.plot(supplies, [1e-6 * frequency[("tt", vdd, TRIM_TEMP)] for vdd in supplies],
              marker="o", label=f"tt, 27 C, code {code}")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Frequency against supply", fontsize=9)
    axes.legend(fontsize=7)
    axes.ticklabel_format(axis="y", useOffset=False)
    caption = f"tt trim at 1.80 V, macro at {spread(supplies, 'V')}, 27 C, schematics"
    finish(plt, figure, "freq_supply.png", caption)


def plot_trim(code, table):
    vdd = CORNERS["tt"]
    time = 1e6 * table["time"]
    levels = np.stack([table[pin] for pin in trim.RESULT_PINS])
    bank_code = 2 ** np.arange(6, -1, -1) @ (levels > 0.5 * vdd)

    # Samples taken while a bit is between 20% and 80% of the supply are
    # dropped, because the bits switch tens of picoseconds apart and would
    # otherwise draw codes that the bank never settles at.
    settled = ~np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd), axis=0)
    edges = 1e6 * measure.crossings(table["time"], table["v(trim_clk)"], 0.5 * vdd, rising=True)

    plt, figure, (top, bottom) = new_figure(rows=2)
    top.plot(time, 1e6 * table["v(rext)"] / trim.REXT_OHM, label="V(REXT) / 10 kohm")
    top.plot(time, 1e6 * table["v(vref)"] / trim.REXT_OHM, color="black", linewidth=0.8,
             label="VREF / 10 kohm")
    top.set_ylabel("current (uA)")
    top.legend(fontsize=7, loc="lower right")
    bottom.step(time[settled], bank_code[settled], where="post")
    bottom.set_ylabel("bank code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-4, 131)
    for axes in (top, bottom):
        for edge in edges:
            axes.axvline(edge, color="grey", linestyle=":", linewidth=0.6)
    top.set_title(f"Trim search at tt, 1.80 V, 27 C, code {code}", fontsize=9)
    finish(plt, figure, "trim_search.png", "trim at tt, 1.80 V, 27 C, TRIM_CLK rising edges dotted")


# ---------------------------------------------------------------- main
def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=min(6, len(os.sched_getaffinity(0))))
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--temperatures", nargs="+", type=int, default=list(TEMPERATURES))
    parser.add_argument("--supplies", nargs="+", type=float, default=list(SUPPLIES))
    args = parser.parse_args(argv[1:])
    if "tt" not in args.corners:
        parser.error("the supply and trim plots need the tt corner")
    corners = [corner for corner in CORNERS if corner in args.corners]
    temperatures = sorted(set(args.temperatures))
    supplies = sorted(set(args.supplies))

    OUT.mkdir(parents=True, exist_ok=True)

    # The tt case at 27 C and 1.8 V serves both sweeps, so it runs once.
    macro_cases = [(corner, CORNERS[corner], temp) for corner in corners for temp in temperatures]
    macro_cases += [("tt", vdd, TRIM_TEMP) for vdd in supplies]
    macro_cases = list(dict.fromkeys(macro_cases))

    try:
        with ProcessPoolExecutor(args.workers) as pool:
            trims = run_all(pool, trim_case, [(corner,) for corner in corners])
            codes = {corner: trims[(corner,)][0] for corner in corners}
            frequency = run_all(pool, macro_case,
                                [case + (codes[case[0]],) for case in macro_cases])
    except RunError as error:
        print(f"datasheet_plots: failed runs\n{error}", file=sys.stderr)
        return 1
    frequency = {case[:3]: value for case, value in frequency.items()}

    plot_temperature(codes, frequency, corners, temperatures)
    plot_supply(codes["tt"], frequency, supplies)
    plot_trim(codes["tt"], trims[("tt",)][1])

    rows = [("freq_temperature", corner, temp, CORNERS[corner]) for corner in corners
            for temp in temperatures]
    rows += [("freq_supply", "tt", TRIM_TEMP, vdd) for vdd in supplies]
    path = OUT / "figures.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "corner", "temp", "vdd", "code", "freq_mhz"])
        for figure, corner, temp, vdd in rows:
            writer.writerow([figure, corner, temp, f"{vdd:.2f}", codes[corner],
                             f"{1e-6 * frequency[(corner, vdd, temp)]:.5f}"])
    print(path.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
