# ----------------------------------------------------------------------------
# model.py  model bench, block runs against the trimmed macro
# ----------------------------------------------------------------------------
"""Runs as ``python3 -m comrel.model`` at one corner. It trims the macro at
27 C, runs the blocks at the corner with the code found, predicts the
frequency from them with model/comrel_model.py and runs the macro with that
code. Jitter is an estimate from .noise; the yield takes its sigmas from the
committed mismatch runs in model/mismatch.csv."""

import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from comrel import measure, simulate, trim
from comrel.freq import design_side
from model import comrel_model as model

TRIM_TEMP_C = 27
REXT_OHM = trim.REXT_OHM
TARGET_HZ = 4.0e6
YIELD_WINDOW_PCT = 2.0
YIELD_DIES = 200
YIELD_SEED = 20261225
YIELD_CORNER = "tt"
RAMP_POINTS = 5

LOOP_DECK = "benches/model/loop.sp"
NOISE_DECK = "benches/model/comp_noise.sp"
NOISE_DECK_POINTS = "set points = ( 0 0.1 0.2 0.3 0.4 )"
DELAY_DECK = "benches/blocks/comp_td.sp"
MISMATCH_FILE = simulate.ROOT / "model" / "mismatch.csv"

# Terms of the yield, in the order the bench prints them.
YIELD_TERMS = ("comparator_offset", "k", "a", "vc", "replica_match", "rext_mirror",
               "sa_offset", "ota_offset", "capacitor")


# ---------------------------------------------------------------- block runs
def block_body(relative, parameters):
    """A block deck with its own models, cells, temperature and supply taken out.

    parameters maps a .param line's name to the value the run gives it; each
    must be defined in the deck exactly once.
    """
    text = (simulate.ROOT / relative).read_text()
    text = re.sub(r"^\.(lib|temp)\b.*$", "", text, flags=re.M)
    text = re.sub(r"^\.param vdd\s*=.*$", "", text, flags=re.M)
    text = re.sub(r"^\.include (\$ROOT/|\.\./\.\./)circuits/\S+\s*$", "", text, flags=re.M)
    for name, value in parameters.items():
        pattern = rf"^(\.param .*\b{name}=)(\S+)"
        if len(re.findall(pattern, text, flags=re.M)) != 1:
            raise measure.MeasureError(f"{relative}: {name} is not a .param exactly once")
        text = re.sub(pattern, lambda match: f"{match.group(1)}{value}", text, flags=re.M)
    title, body = text.split("\n", 1)
    return title, body


def run_block(name, relative, parameters, temp=None, replace_points=None, header=None,
              tables=()):
    title, body = block_body(relative, parameters)
    if replace_points is not None:
        old, new = replace_points
        if body.count(old) != 1:
            raise measure.MeasureError(f"{relative}: '{old}' is not there exactly once")
        body = body.replace(old, new)
    folder = simulate.run(name, title, body, macro=False, temp=temp, header=header,
                          tables=tables)
    return (folder / f"{name}.log").read_text(errors="replace"), folder


def value(log, name):
    return trim.parse_value(log, name)


def values(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, flags=re.M)
    if not found:
        raise measure.MeasureError(f"{name} not printed")
    return [float(number) for number in found]


def read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < count or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: {data.shape} is not a noise table")
    return data


def noise_contributions(path, prefix):
    """Integrated output noise of the devices whose names start with prefix."""
    text = path.read_text()
    found = re.findall(rf"^onoise_total_{re.escape(prefix)}\S*?_thermal = ([-+0-9.eE]+)$",
                       text, flags=re.M)
    return np.sqrt(sum(float(number) ** 2 for number in found)), len(found)


# ---------------------------------------------------------------- runs of one corner
def loop_run(code):
    log, folder = run_block("model_loop", LOOP_DECK, {"code": code},
                            tables=["source_noise.txt", "threshold_noise.txt",
                                    "threshold_contributions.txt"])
    return dict(
        k=value(log, "k_ratio"), rrep=value(log, "rrep_ohm"), vos=1e-3 * value(log, "vos_mv"),
        vref=value(log, "vref_v"), vth_on=value(log, "vth_v"), a=value(log, "a_ratio"),
        current=value(log, "i_chg_a"),
        source_noise=read_columns(folder / "source_noise.txt", 2),
        threshold_noise=read_columns(folder / "threshold_noise.txt", 2),
        contributions=folder / "threshold_contributions.txt")


def ramp_run(name, vth, side, header=None):
    """The comparator and ramp-node deck, its C(v) points spread from 0 to VTH."""
    points = " ".join(f"{vth * step / (RAMP_POINTS - 1):.6g}" for step in range(RAMP_POINTS))
    return run_block(name, NOISE_DECK, {"vth": f"{vth:.6g}", "side": side},
                     replace_points=(NOISE_DECK_POINTS, f"set points = ( {points} )"),
                     header=header, tables=["comparator_noise.txt"])


def noise_run(vth, side):
    log, folder = ramp_run("model_noise", vth, side)
    return dict(ktc=value(log, "ktc_v"), ramp_v=values(log, "ramp_v"),
                ramp_c=values(log, "ramp_c"),
                comparator=read_columns(folder / "comparator_noise.txt", 4))


def delay_run(code, side):
    log, _ = run_block("model_delay", DELAY_DECK, {"code": code, "side": side})
    return dict(td=1e-9 * value(log, "td_loop_ns"), kick=1e-3 * value(log, "kick_mv"))


def bank_run(code, name):
    """Bank resistance at a code at the trim temperature."""
    sources = "\n".join(f"Vbit{bit} bit{bit} 0 {{vdd*{(code >> bit) & 1}}}"
                        for bit in range(6, -1, -1))
    folder = simulate.run(name, f"COMREL bank at code {code}",
                          trim.ARRAY_DECK.format(sources=sources), macro=False,
                          temp=TRIM_TEMP_C)
    return value((folder / f"{name}.log").read_text(), "rbank_ohm")


def capacitor_header(level):
    """The run's header with the MIM at the kit's cap corner named by level."""
    header = Path(simulate.environment("SIGNOFF_HEADER"))
    text = header.read_text()
    found = re.findall(r"^\.include (\S*parameters_cap_\w+\.spice)$", text, flags=re.M)
    if len(found) != 1:
        raise measure.MeasureError("the header does not include one MIM parameter file")
    target = simulate.run_dir() / f"header_cap_{level}.spice"
    target.write_text(text.replace(found[0], str(Path(found[0]).with_name(
        f"parameters_cap_{level}.spice"))))
    return target


def capacitance_run(vth, side, level):
    log, _ = ramp_run(f"model_cap_{level}", vth, side, header=capacitor_header(level))
    return model.ramp_capacitance(values(log, "ramp_v"), values(log, "ramp_c"))


# ---------------------------------------------------------------- mismatch record
def read_mismatch(path=MISMATCH_FILE):
    """One-sigma errors of the yield's terms from the committed mismatch runs."""
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing; make mismatch writes it")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    sigmas = {}
    for row in csv.DictReader(rows):
        try:
            sigmas[row["term"]] = float(row["sigma"])
        except (KeyError, TypeError, ValueError) as error:
            raise measure.MeasureError(f"{path}: unreadable row {row}") from error
    missing = [term for term in YIELD_TERMS if term not in sigmas]
    if missing:
        raise measure.MeasureError(f"{path}: no sigma for {', '.join(missing)}")
    return {term: sigmas[term] for term in YIELD_TERMS}


# ---------------------------------------------------------------- bench
def main(argv):
    corner = simulate.environment("SIGNOFF_CORNER")
    vdd = float(simulate.environment("SIGNOFF_VDD"))
    kelvin = float(simulate.environment("SIGNOFF_TEMP")) + 273.15
    sigmas = read_mismatch() if corner == YIELD_CORNER else None
    side = f"{design_side():.4f}"

    table = trim.run_trim("en", "normal", temp=TRIM_TEMP_C, name="model_trim")
    code, _ = trim.trim_result(table, vdd)
    print(f"trim_code = {code}")

    # The macro is the long run; the blocks go beside it, one thread each.
    with ThreadPoolExecutor(3) as pool:
        macro = pool.submit(simulate.oscillator_frequency, "model_osc", code)
        delay = pool.submit(delay_run, code, side)
        loop = loop_run(code)
        vth_dc = loop["vth_on"]
        noise = noise_run(vth_dc, side)
        bank = bank_run(code, "model_bank")
        step_code = code + 1 if code < 127 else code - 1
        bank_step = bank_run(step_code, "model_bank_step")
        delay = delay.result()
        transistor_hz, vc_change = macro.result()

    # ---------------------------------------------------------------- prediction
    vc = loop["a"] * loop["vref"] - vth_dc
    trim_error = bank / REXT_OHM - 1.0
    rrep = model.replica_resistance(REXT_OHM, trim_error, loop["rrep"] / bank)
    c = model.ramp_capacitance(noise["ramp_v"], noise["ramp_c"])
    predicted_hz = model.frequency(c, rrep, loop["a"], vc, loop["vref"], loop["k"],
                                   delay["td"], delay["kick"], loop["vos"])
    vth = model.threshold(loop["a"], loop["vref"], vc, delay["kick"])
    current = model.charging_current(loop["k"], loop["vref"], rrep, loop["vos"])

    print(f"a = {loop['a']:.6g}")
    print(f"vref_v = {loop['vref']:.6g}")
    print(f"vc_mv = {1e3 * vc:.5g}")
    print(f"kick_mv = {1e3 * delay['kick']:.4g}")
    print(f"vth_mv = {1e3 * vth:.5g}")
    print(f"k = {loop['k']:.6g}")
    print(f"ota_offset_mv = {1e3 * loop['vos']:.4g}")
    print(f"trim_error_pct = {100 * trim_error:.4g}")
    print(f"rrep_ohm = {rrep:.6g}")
    print(f"charging_current_ua = {1e6 * current:.5g}")
    print(f"c_pf = {1e12 * c:.5g}")
    print(f"td_ns = {1e9 * delay['td']:.4g}")
    print(f"model_freq_mhz = {1e-6 * predicted_hz:.6g}")
    print(f"vc_change_pct = {vc_change:.3g}")
    print(f"transistor_freq_mhz = {1e-6 * transistor_hz:.6g}")
    print(f"error_pct = {model.error_pct(predicted_hz, transistor_hz):.4g}")

    # ---------------------------------------------------------------- jitter
    print("# jitter: an estimate from .noise at the operating point, not a transient noise run")
    slope = current / c
    ramp = model.ramp_time(c, vth, current)
    comparator = noise["comparator"]
    comparator_v = model.comparator_noise_v(comparator[:, 0], comparator[:, 1], comparator[:, 3])
    threshold_v = model.threshold_noise_v(loop["threshold_noise"][:, 0],
                                          loop["threshold_noise"][:, 1], comparator[:, 0],
                                          comparator[:, 1], comparator[:, 3])
    source_q = model.source_charge_c(loop["source_noise"][:, 0], loop["source_noise"][:, 1], ramp)
    terms = {
        "comparator": model.crossing_jitter_s(comparator_v, slope),
        "ktc": model.crossing_jitter_s(noise["ktc"], slope),
        "source": source_q / current,
        "threshold": model.crossing_jitter_s(threshold_v, slope),
    }
    resistor_v, resistors = noise_contributions(loop["contributions"], "r.xdiv.")
    if resistors == 0 or resistor_v <= 0:
        raise measure.MeasureError("the divider's poly resistors show no thermal noise")
    print(f"ramp_slope_mv_per_ns = {1e-6 * slope:.4g}")
    print(f"comparator_noise_uv = {1e6 * comparator_v:.4g}")
    print(f"ktc_noise_uv = {1e6 * noise['ktc']:.4g}")
    print(f"ktc_textbook_uv = {1e6 * model.ktc_v(kelvin, c):.4g}")
    print(f"threshold_noise_uv = {1e6 * threshold_v:.4g}")
    print(f"divider_resistor_noise_uv = {1e6 * resistor_v:.4g}")
    print(f"divider_resistor_count = {resistors}")
    for name, seconds in terms.items():
        print(f"jitter_{name}_ps = {1e12 * seconds:.4g}")
    print(f"jitter_ps = {1e12 * model.period_jitter_s(list(terms.values())):.4g}")

    # ---------------------------------------------------------------- yield and MIM spread
    if sigmas is not None:
        sensitivity = model.sensitivities(c, vth, current, delay["td"], loop["a"],
                                          loop["vref"], vc)
        step = abs(bank_step / bank - 1.0)
        dies = model.die_frequencies(predicted_hz, sigmas, sensitivity, step, YIELD_DIES,
                                     YIELD_SEED)
        for name, sigma_pct in model.term_sigma_pct(sigmas, sensitivity).items():
            print(f"sigma_{name}_pct = {sigma_pct:.4g}")
        print(f"sigma_quantization_pct = {100 * abs(sensitivity['quantization']) * step / np.sqrt(12):.4g}")
        print(f"die_sigma_pct = {100 * np.std(dies) / np.mean(dies):.4g}")
        print(f"yield_pct = {model.yield_pct(dies, TARGET_HZ, YIELD_WINDOW_PCT):.4g}")

        for level in ("low", "high"):
            c_level = capacitance_run(vth_dc, side, level)
            spread_hz = model.frequency(c_level, rrep, loop["a"], vc, loop["vref"], loop["k"],
                                        delay["td"], delay["kick"], loop["vos"])
            print(f"c_cap_{level}_pf = {1e12 * c_level:.5g}")
            print(f"freq_cap_{level}_mhz = {1e-6 * spread_hz:.6g}")
    simulate.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
