# ----------------------------------------------------------------------------
# startup.py  first full-swing cycle in four starting cases
# ----------------------------------------------------------------------------
"""Runs as ``python3 -m comrel.startup``: one transient of the whole macro
with TRIM_RST_N left on its own pull-down and TRIM_CLK stopped.

    0 to 5 us       supply ramp from 0 V, EN tied to the supply
    9 to 10 us      EN low, then high
    14 to 16 us     brown-out to 0.4 V with EN tied to the supply; the busy
                    flop is set from 14.2 us to 24.2 us
    19 us           both caps charged above VTH within 3 ns
    27 us           TRIM_START pulse of 0.2 us
"""

import sys

import numpy as np

from comrel import measure, simulate
from comrel.spicedata import read_table

ENABLE_RISE = 10.0e-6
CHARGED = 19.003e-6
PULSE_END = 27.2e-6
STOP = "31u"

SUPPLY = ("pwl(0 0 5u {vdd} 14u {vdd} 14.2u 0.4 15u 0.4 16u {vdd})")
ENABLE = ("pwl(0 0 5u {vdd} 9u {vdd} 9.001u 0 10u 0 10.001u {vdd} "
          "14u {vdd} 14.2u 0.4 15u 0.4 16u {vdd})")
START = "pwl(0 0 27u 0 27.001u {vdd} 27.2u {vdd} 27.201u 0)"

# 3 pC into each cap with the supply valid, enough to lift the cap that is
# held by its 1 kohm reset switch above VTH too. The caps are reached by their
# flattened names.
CHARGE = """
Icharge1 0 xdut.c1 pwl(0 0 19u 0 19.0002u 1m 19.0028u 1m 19.003u 0)
Icharge2 0 xdut.c2 pwl(0 0 19u 0 19.0002u 1m 19.0028u 1m 19.003u 0)
"""

# The busy flop is forced set from the start of the brown-out for 10 us, in
# place of the 1 us power-up preset of the other benches. Trim mode must stay
# low all the same, because TRIM_RST_N is low.
BUSY_PRESET = {"circuits/trim_logic.spice": {
    '"+preset_busy_ns=1000"': '"+preset_busy_from_ns=14200" "+preset_busy_ns=10000"'}}

SAVES = ["v(clk)", "v(vdd)", "v(vref)", "v(xdut.c1)", "v(xdut.c2)", "v(xdut.vth)",
         "v(xdut.trim)"]

# divider tap, lower leg over all units, as a unit count
DIVIDER_A = 23 / 80
# Vc is also taken 2.5 to 3 us into each case, the latest that every case
# allows before the next one starts, averaged over two cycles for the
# comparators' kick on VTH. ptat is not settled by then (3 to 8.4 us); the
# reading shows that it has started.
LATE = (2.5e-6, 3.0e-6)


def case_starts(table, vdd):
    """Start time of each case: supply valid, EN high, supply back, pulse over."""
    valid = measure.crossings(table["time"], table["v(vdd)"], 0.9 * vdd, rising=True)
    if valid.size != 2:
        raise measure.MeasureError(f"the supply reaches 90% {valid.size} times, 2 expected")
    return {"ramp": valid[0], "enable": ENABLE_RISE, "brownout": valid[1],
            "charged": CHARGED, "pulse": PULSE_END}


def figures(table, vdd):
    time, clk = table["time"], table["v(clk)"]
    starts = case_starts(table, vdd)
    out = []

    # states that the cases name
    charged = starts["charged"]
    for cap in ("c1", "c2"):
        level = np.interp(charged, time, table[f"v(xdut.{cap})"])
        out.append((f"charged_{cap}_mv", 1e3 * level))
    out.append(("charged_vth_mv", 1e3 * np.interp(charged, time, table["v(xdut.vth)"])))
    trim_high = table["v(xdut.trim)"] > 0.5 * vdd
    out.append(("trim_high_after_ramp", float(np.any(trim_high & (time > starts["ramp"])))))

    for case, start in starts.items():
        delay = measure.first_full_cycle(time, clk, vdd, start)
        out.append(("startup_us", 1e6 * delay))
        vth = np.interp(start + delay, time, table["v(xdut.vth)"])
        vref = np.interp(start + delay, time, table["v(vref)"])
        out.append((f"{case}_first_cycle_vth_mv", 1e3 * vth))
        out.append((f"{case}_first_cycle_vc_mv", 1e3 * (DIVIDER_A * vref - vth)))
        window = (time >= start + LATE[0]) & (time <= start + LATE[1])
        late = DIVIDER_A * table["v(vref)"][window] - table["v(xdut.vth)"][window]
        out.append((f"{case}_3us_vc_mv", 1e3 * float(np.mean(late))))
    return out


def main(argv):
    vdd = float(simulate.environment("SIGNOFF_VDD"))
    body = simulate.macro_stimulus(SUPPLY, ENABLE, trim_start=START)
    # TRIM_RST_N is left to its pull-down: no source drives its pin resistor.
    body = "\n".join(line for line in body.splitlines() if not line.startswith("Vrst"))
    body += "\n" + CHARGE + simulate.control("startup.txt", SAVES, STOP)
    folder = simulate.run("startup", "COMREL start-up cases", body, replace=BUSY_PRESET,
                          tables=["startup.txt"])
    table = read_table(folder / "startup.txt", ["time"] + SAVES)
    for name, value in figures(table, vdd):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
