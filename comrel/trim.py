# ----------------------------------------------------------------------------
# trim.py  trim search bench and its figures
# ----------------------------------------------------------------------------
"""Runs the trim with the synthesized controller, then measures the bank.

    python3 -m comrel.trim [--rext normal|open|short] [--entry en|run|both]
"""

import argparse
import re
import sys

import numpy as np

from comrel import measure, simulate
from comrel.spicedata import read_table

REXT_OHM = 10.0e3
RESULT_PINS = [f"v(result{bit})" for bit in range(6, -1, -1)]
TRIM_SAVES = ["v(trim_done)", "v(trim_fail)", "v(rext)", "v(vref)",
              "v(trim_clk)", "v(xdut.strobe)"] + RESULT_PINS

CLOCK = "pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)"

# Largest time step of a trim run. Nothing oscillates while the search runs,
# and 10 ns gave the same code and strobe errors within 1 uV as 2 ns at less
# than half the CPU time (integration notes, section 2.11).
TRIM_TMAX = "10n"

# Entry from enable low, and from run mode with the oscillator going.
ENTRIES = {
    "en": dict(en="0", rst="pwl(0 0 1.5u 0 1.505u {vdd})",
               start="pwl(0 0 2u 0 2.005u {vdd} 2.6u {vdd} 2.605u 0)", stop="25u"),
    "run": dict(en="pwl(0 0 0.2u 0 0.201u {vdd})", rst="pwl(0 0 4u 0 4.005u {vdd})",
                start="pwl(0 0 5u 0 5.005u {vdd} 5.6u {vdd} 5.605u 0)", stop="28u"),
}

REXT_CASES = {"normal": "", "open": ".param rext_ohm=1e12\n",
              "short": "Rext_fault rext 0 1\n"}


# ---------------------------------------------------------------- figures
def trim_result(table, vdd):
    """Code, done and fail levels at the end of a trim run."""
    last = {name: column[-1] for name, column in table.items()}
    if last["v(trim_done)"] < 0.8 * vdd:
        raise measure.MeasureError("TRIM_DONE is not high at the end of the run")
    code = measure.decode_code([last[pin] for pin in RESULT_PINS], vdd)
    fail = measure.decode_code([last["v(trim_fail)"]], vdd)
    return code, fail


def strobe_errors(table, vdd):
    """V(REXT) - VREF in mV at each strobe and at the clock edge that samples it."""
    time = table["time"]
    strobes = measure.crossings(time, table["v(xdut.strobe)"], 0.5 * vdd, rising=True)
    clocks = measure.crossings(time, table["v(trim_clk)"], 0.5 * vdd, rising=True)
    difference = table["v(rext)"] - table["v(vref)"]
    at_strobe, at_sample = [], []
    for strobe in strobes:
        later = clocks[clocks > strobe]
        if later.size == 0:
            raise measure.MeasureError("a strobe with no sampling clock edge after it")
        at_strobe.append(1e3 * np.interp(strobe, time, difference))
        at_sample.append(1e3 * np.interp(later[0], time, difference))
    if len(at_strobe) != 7:
        raise measure.MeasureError(f"{len(at_strobe)} strobes, 7 expected")
    return at_strobe, at_sample


def parse_value(text, name):
    match = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, flags=re.M)
    if len(match) != 1:
        raise measure.MeasureError(f"{name} not printed exactly once")
    return float(match[0])


# ---------------------------------------------------------------- runs
def run_trim(entry, rext_case, temp=None, vdd=None, header=None, name=None):
    """Trim table of one run; name defaults to trim_ENTRY."""
    name = name or f"trim_{entry}"
    stimulus = ENTRIES[entry]
    body = simulate.macro_stimulus("{vdd}", stimulus["en"], CLOCK, stimulus["rst"],
                                   stimulus["start"])
    body += "\n" + REXT_CASES[rext_case]
    table_name = f"{name}.txt"
    body += simulate.control(table_name, TRIM_SAVES, stimulus["stop"], tmax=TRIM_TMAX)
    folder = simulate.run(name, f"COMREL trim from {entry}, REXT {rext_case}", body,
                          temp=temp, vdd=vdd, header=header, tables=[table_name])
    return read_table(folder / table_name, ["time"] + TRIM_SAVES)


ARRAY_DECK = """
Vbank    banktop 0 0.6
Vreplica reptop  0 0.6
{sources}
Xarray banktop reptop 0 bit6 bit5 bit4 bit3 bit2 bit1 bit0 0 0 0 0 0 0 0 array
.control
set num_threads=1
op
let rbank = -0.6/i(vbank)
echo rbank_ohm = $&rbank
.endc
"""


def bank_resistance(code, name):
    """Bank resistance at a code, array alone at the run's corner."""
    sources = "\n".join(f"Vbit{bit} bit{bit} 0 {{vdd*{(code >> bit) & 1}}}"
                        for bit in range(6, -1, -1))
    folder = simulate.run(name, f"COMREL bank at code {code}",
                          ARRAY_DECK.format(sources=sources), macro=False)
    return parse_value((folder / f"{name}.log").read_text(), "rbank_ohm")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rext", choices=sorted(REXT_CASES), default="normal")
    parser.add_argument("--entry", choices=["en", "run", "both"], default="both")
    args = parser.parse_args(argv[1:])
    vdd = float(simulate.environment("SIGNOFF_VDD"))
    entries = ["en", "run"] if args.entry == "both" else [args.entry]

    for entry in entries:
        table = run_trim(entry, args.rext)
        code, fail = trim_result(table, vdd)
        at_strobe, at_sample = strobe_errors(table, vdd)
        print(f"trim_code = {code}")
        print(f"trim_fail = {fail}")
        for before, after in zip(at_strobe, at_sample):
            print(f"strobe_error_mv = {before:.4g}")
            print(f"sample_error_mv = {after:.4g}")
        if args.rext == "normal":
            rbank = bank_resistance(code, f"bank_{entry}")
            print(f"bank_ohm = {rbank:.6g}")
            print(f"bank_error_pct = {measure.bank_error_pct(rbank, REXT_OHM):.4g}")
    simulate.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
