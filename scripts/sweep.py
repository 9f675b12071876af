#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep.py  block sweeps recorded outside CI
# ----------------------------------------------------------------------------
"""python3 scripts/sweep.py NAME, NAME one of SWEEPS below

Each sweep writes build/sweeps/NAME.csv and prints it. Failures are recorded
as rows too, with the error in place of the figures."""

import contextlib
import csv
import io
import re
import statistics
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from sim import header_text, prepare, write_spiceinit  # noqa: E402
from comrel import drift, freq, measure, post, simulate, trim  # noqa: E402
from comrel.spicedata import read_table  # noqa: E402
import gen_divider  # noqa: E402

CORNERS = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 85)
OUT = ROOT / "build" / "sweeps"


def block_deck(deck, corner, vdd, temp, folder, passives=None):
    """A block deck with its own model, supply and temperature lines replaced."""
    text = (ROOT / deck).read_text()
    text = re.sub(r"^\.(lib|temp)\b.*$", "", text, flags=re.M)
    text = re.sub(r"^\.param vdd\s*=.*$", "", text, flags=re.M)
    text = text.replace("../../circuits/", f"{ROOT}/circuits/")
    title, rest = text.split("\n", 1)
    target = folder / f"{Path(deck).stem}_{corner}_{vdd}_{temp}.sp"
    target.write_text(f"{title}\n{header_text(corner, vdd, temp, passives)}\n{rest}")
    return target


def signoff_deck(deck, folder):
    """A sign-off deck on the header and cells that prepare() wrote in folder.

    signoff drops a deck's own copies of the cells; so does this.
    """
    text = (ROOT / deck).read_text()
    text = re.sub(r"^\.include \$ROOT/circuits/\S+\s*$", "", text, flags=re.M)
    text = text.replace("$ROOT", str(ROOT))
    title, rest = text.split("\n", 1)
    target = folder / Path(deck).name
    target.write_text(f"{title}\n.include {folder / 'header.spice'}\n"
                      f".include {folder / 'cells.spice'}\n{rest}")
    return target


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def all_figures(log):
    """Every 'name = number' line of a log, in order."""
    return [(match.group(1), float(match.group(2)))
            for match in map(FIGURE_LINE.match, log.splitlines()) if match]


def printed(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, flags=re.M)
        values[name] = float(found[-1]) if found else "missing"
    return values


def run_block(deck, names, cases):
    folder = OUT / Path(deck).stem
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    rows = []
    for corner, vdd, temp in cases:
        path = block_deck(deck, corner, vdd, temp, folder)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True)
        row = {"corner": corner, "vdd": vdd, "temp": temp}
        row.update(printed(result.stdout, names) if result.returncode == 0
                   else {name: f"ngspice exit {result.returncode}" for name in names})
        rows.append(row)
    return rows


def comp():
    cases = [(corner, vdd, temp) for corner in CORNERS for vdd in SUPPLIES for temp in TEMPERATURES]
    names = ["td_ns", "td_loop_ns", "trip_mv", "kick_mv", "vth_mv", "idd_ua"]

    def one(case):
        return run_block("benches/blocks/comp_td.sp", names, [case])[0]

    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(one, cases))

    # td_loop at 1.98 V less td_loop at 1.62 V, on the 1.98 V rows
    loop = {(row["corner"], row["vdd"], row["temp"]): row["td_loop_ns"] for row in rows}
    for row in rows:
        low, high = (loop[(row["corner"], vdd, row["temp"])] for vdd in (1.62, 1.98))
        row["td_supply_ns"] = ("" if row["vdd"] != 1.98 else
                               "error" if isinstance(low, str) or isinstance(high, str) else
                               f"{high - low:.3f}")
    return rows


# ---------------------------------------------------------------- divider
DIVIDER_FIGURES = ["ratio", "iref_ua", "rth_kohm", "cf_pf", "vth_noise_uv"]
BOLTZMANN = 1.380649e-23


def divider():
    cases = [(corner, CORNERS[corner], temp) for corner in CORNERS for temp in TEMPERATURES]
    rows = run_block("benches/blocks/divider.sp", DIVIDER_FIGURES, cases)
    total = gen_divider.LOWER + gen_divider.UPPER
    for row in rows:
        if any(isinstance(row[name], str) for name in DIVIDER_FIGURES):
            row.update(units="error", ktc_uv="error")
            continue
        row["units"] = f"{total * row['ratio']:.4f}"
        kelvin = row["temp"] + 273.15
        row["ktc_uv"] = f"{1e6 * (BOLTZMANN * kelvin / (row['cf_pf'] * 1e-12)) ** 0.5:.3f}"
    return rows


# ---------------------------------------------------------------- ptat
PTAT_DECK = "benches/blocks/ptat.sp"
PTAT_FIGURES = ["vc_mv", "vds_mv", "ratio", "a_error_ppm", "iref_ua", "idd_ua", "vth_noise_uv",
                "t_ramp_us", "t_restart_us", "overshoot_ramp_pct", "overshoot_pct"]
PTAT_WORKERS = 2
PTAT_SAMPLES = 40
VOLTS_PER_KELVIN = 8.617333e-5


def deviation_pct(value, reference):
    if isinstance(value, str) or isinstance(reference, str):
        return "error"
    return f"{100.0 * (value / reference - 1.0):.3f}"


def ptat_sample(seed):
    """Vc of one tt_mm sample at 1.8 V and 27 C, from a fixed seed."""
    folder = OUT / "ptat_mm" / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = block_deck(PTAT_DECK, "tt", 1.8, 27, folder)
    text = path.read_text()
    if text.count("sky130.lib.spice tt\n") != 1:
        raise RuntimeError(f"{path}: no single tt library line to replace")
    # agauss is drawn while the deck is read; .option seed repeats the draws,
    # where a setseed line in .spiceinit did not.
    title, body = text.split("\n", 1)
    body = body.replace("sky130.lib.spice tt\n", "sky130.lib.spice tt_mm\n")
    path.write_text(f"{title}\n.option seed={seed}\n{body}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    return (printed(result.stdout, ["vc_mv"])["vc_mv"] if result.returncode == 0
            else f"ngspice exit {result.returncode}")


def ptat_mismatch():
    with ThreadPoolExecutor(PTAT_WORKERS) as pool:
        return list(pool.map(ptat_sample, range(1, PTAT_SAMPLES + 1)))


def ptat():
    cases = [(corner, vdd, temp) for corner in CORNERS for vdd in SUPPLIES for temp in TEMPERATURES]
    with ThreadPoolExecutor(PTAT_WORKERS) as pool:
        rows = list(pool.map(lambda case: run_block(PTAT_DECK, PTAT_FIGURES, [case])[0], cases))
    vc = {(row["corner"], row["vdd"], row["temp"]): row["vc_mv"] for row in rows}
    for row in rows:
        corner, vdd, temp = row["corner"], row["vdd"], row["temp"]
        thermal = VOLTS_PER_KELVIN * (temp + 273.15) * 1e3
        row["vds_vt"] = (f"{row['vds_mv'] / thermal:.3f}" if not isinstance(row["vds_mv"], str)
                         else "error")
        row["vc_process_pct"] = deviation_pct(row["vc_mv"], vc[("tt", vdd, temp)])
        row["vc_supply_pct"] = deviation_pct(row["vc_mv"], vc[(corner, 1.8, temp)])
        row["vc_sigma_pct"] = ""

    samples = ptat_mismatch()
    numbers = [value for value in samples if not isinstance(value, str)]
    summary = {name: "" for name in rows[0]}
    summary.update(corner="tt_mm", vdd=1.8, temp=27)
    if len(numbers) == PTAT_SAMPLES:
        mean = statistics.fmean(numbers)
        summary.update(vc_mv=f"{mean:.4f}",
                       vc_sigma_pct=f"{100.0 * statistics.stdev(numbers) / mean:.3f}")
    else:
        summary.update(vc_mv="error", vc_sigma_pct=f"{PTAT_SAMPLES - len(numbers)} samples failed")
    rows.append(summary)
    return rows


# ---------------------------------------------------------------- bias
BIAS_FIGURES = ["pb_unit_ua", "nb_unit_ua", "idd_ua", "idd_off_na", "pb_on_10_us", "pb_on_1_us",
                "nb_on_10_us", "nb_on_1_us", "overshoot_pb_pct", "pb_ramp_10_us",
                "pb_ramp_1_us", "nb_ramp_10_us", "nb_ramp_1_us"]


def bias():
    cases = [(corner, vdd, temp) for corner in CORNERS for vdd in SUPPLIES for temp in TEMPERATURES]

    def one(case):
        return run_block("benches/blocks/bias.sp", BIAS_FIGURES, [case])[0]

    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(one, cases))


def trim_rext():
    rows = []
    for case in ("open", "short"):
        folder = OUT / f"trim_{case}"
        folder.mkdir(parents=True, exist_ok=True)
        prepare(folder, "tt", 1.8, 27)
        row = {"corner": "tt", "rext": case}
        try:
            table = trim.run_trim("en", case)
            code, fail = trim.trim_result(table, 1.8)
            row.update(code=code, trim_fail=fail)
        except Exception as error:  # recorded, not hidden
            row.update(code="error", trim_fail=str(error))
        rows.append(row)
    return rows


# ss and ff, then ss transistors with low resistors, where R0 is lowest
# against the switches, so the trim's reach at code 0 is least.
MATCH_CASES = (("ss", "ss", None), ("ff", "ff", None), ("ss_res_low", "ss", "ff"))


def match_steps():
    rows = []
    for name, corner, passives in MATCH_CASES:
        folder = OUT / f"match_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        prepare(folder, corner, CORNERS[corner], 27, passives)
        body = (ROOT / "benches/match.sp").read_text().split("\n", 1)[1]
        simulate.run("match", "COMREL match bench at a corner", body, macro=False)
        figures = dict(post.match(folder, CORNERS[corner]))
        reach = 100.0 * (1e3 * figures["rbank0_kohm"] / trim.REXT_OHM - 1.0)
        rows.append({"case": name, "max_step_pct": figures["max_step_pct"],
                     "min_step_pct": figures["min_step_pct"], "reach_code0_pct": reach})
    return rows


# ---------------------------------------------------------------- crossings
# The crossings of the specification's ranges that its corners leave out:
# name, transistor corner, supply, temperature, corner of the passives.
CROSSINGS = [
    ("ss_cold_low",      "ss", 1.62, -40, "ss"),
    ("ff_hot_low",       "ff", 1.62,  85, "ff"),
    ("ss_passives_low",  "ss", 1.62, -40, "ff"),
    ("ff_passives_high", "ff", 1.98,  85, "ss"),
]

# Each block's shortest bench: sign-off decks, block decks, and the macro.
CROSSING_DECKS = {"ota": "benches/ota.sp", "mirror": "benches/mirror.sp",
                  "array": "benches/match.sp", "strongarm": "benches/sa.sp",
                  "comp_static": "benches/comp.sp"}
CROSSING_BLOCK_DECKS = {"comp": "benches/blocks/comp_td.sp",
                        "ptat": "benches/blocks/ptat.sp"}


def crossing_rows(case, bench, figures=None, error=None):
    if error is not None:
        return [{"case": case, "bench": bench, "figure": "error", "value": error}]
    if not figures:
        return [{"case": case, "bench": bench, "figure": "error", "value": "no figures"}]
    return [{"case": case, "bench": bench, "figure": name, "value": f"{value:.6g}"}
            for name, value in figures]


def run_deck(path):
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (path.parent / f"{path.stem}.log").write_text(log)
    if result.returncode != 0:
        raise simulate.SimulationError(f"ngspice exit {result.returncode}")
    simulate.check_log(path, log)
    return log


def crossing(case, corner, vdd, temp, passives):
    rows = []
    folder = OUT / "crossings" / case
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder, corner, vdd, temp, passives)
    for bench, deck in CROSSING_DECKS.items():
        try:
            figures = all_figures(run_deck(signoff_deck(deck, folder)))
            if bench == "array":
                figures += post.match(folder, vdd)
            rows += crossing_rows(case, bench, figures)
        except Exception as error:  # recorded, not hidden
            rows += crossing_rows(case, bench, error=str(error))
    for bench, deck in CROSSING_BLOCK_DECKS.items():
        try:
            log = run_deck(block_deck(deck, corner, vdd, temp, folder, passives))
            rows += crossing_rows(case, bench, all_figures(log))
        except Exception as error:
            rows += crossing_rows(case, bench, error=str(error))

    # The macro as in the freq bench, one trim at 27 C and 1.8 V with MIM
    # held typical, then the code at both supplies and three temperatures,
    # for the drift against 27 C at each supply.
    output = io.StringIO()
    try:
        with contextlib.redirect_stdout(output):
            code = freq.trimmed_code()
            side = freq.corner_side()
            figures = [("trim_code", code), ("mim_side_um", side)]
            for supply in freq.SUPPLIES:
                found = {celsius: freq.run_code(code, side, supply, celsius)
                         for celsius in TEMPERATURES}
                label = f"{supply:.2f}v".replace(".", "p")
                figures += [(f"freq_{label}_{celsius}c_mhz".replace("-", "m"), value * 1e-6)
                            for celsius, value in found.items()]
                figures += [(f"drift_{label}_{celsius}c_pct".replace("-", "m"),
                             drift.drift_pct(found[celsius], found[27]))
                            for celsius in TEMPERATURES if celsius != 27]
        rows += crossing_rows(case, "freq", all_figures(output.getvalue()) + figures)
    except Exception as error:
        rows += crossing_rows(case, "freq", all_figures(output.getvalue()))
        rows += crossing_rows(case, "freq", error=str(error))
    return rows


def crossings():
    # One process a case, because prepare() sets the run's environment.
    with ProcessPoolExecutor(len(CROSSINGS)) as pool:
        results = pool.map(crossing, *zip(*CROSSINGS))
        return [row for rows in results for row in rows]


# ---------------------------------------------------------------- slow supply ramp
RAMP_STOP = "110u"


def slow_ramp():
    folder = OUT / "slow_ramp"
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder, "ss", 1.62, -40)
    ramp = "pwl(0 0 100u {vdd})"
    body = simulate.macro_stimulus(ramp, ramp) + "\n.param code=64\n"
    saves = ["v(clk)", "v(vdd)"]
    body += simulate.control("ramp.txt", saves, RAMP_STOP)
    row = {"corner": "ss", "temp": -40, "ramp_us": 100}
    try:
        simulate.run("ramp", "COMREL start-up on a 100 us supply ramp", body,
                     tables=["ramp.txt"])
        table = read_table(folder / "ramp.txt", ["time"] + saves)
        valid = measure.crossings(table["time"], table["v(vdd)"], 0.9 * 1.62, rising=True)
        first = measure.first_full_cycle(table["time"], table["v(clk)"], 1.62)
        row.update(first_cycle_us=f"{first * 1e6:.4g}",
                   after_valid_us=f"{(first - valid[0]) * 1e6:.4g}",
                   freq_mhz=f"{measure.frequency(table['time'], table['v(clk)'], 1.62, 103e-6) * 1e-6:.5g}")
    except Exception as error:
        row.update(first_cycle_us="error", after_valid_us=str(error), freq_mhz="")
    return [row]


SWEEPS = {"comp": comp, "divider": divider, "trim-rext": trim_rext, "match-steps": match_steps,
          "crossings": crossings, "slow-ramp": slow_ramp, "ptat": ptat, "bias": bias}


def main(argv):
    if len(argv) != 2 or argv[1] not in SWEEPS:
        print(f"usage: sweep.py {{{','.join(SWEEPS)}}}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    rows = SWEEPS[argv[1]]()
    path = OUT / f"{argv[1]}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(path.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
