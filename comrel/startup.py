# ----------------------------------------------------------------------------
# startup.py  first full-swing cycle and shortest phase in six cases
# ----------------------------------------------------------------------------
"""Runs as ``python3 -m comrel.startup``: one transient of the whole macro
with TRIM_RST_N left on its own pull-down and TRIM_CLK stopped.

    0 to 5 us         supply ramp from 0 V, EN tied to the supply
    7.8 to 8.8 us     EN low, then high
    10, 11.58, 13.25  EN low for 0.3 us while running, at three offsets
    14.5 us           both caps charged above VTH within 3 ns
    16 to 18 us       brown-out to 0.4 V with EN tied to the supply; the busy
                      flop is set from 16.2 us to 22.2 us
    21 us             TRIM_START pulse of 0.2 us
"""

import sys

import numpy as np

from comrel import measure, simulate
from comrel.spicedata import read_table

STOP = "23u"

SUPPLY = "pwl(0 0 5u {vdd} 16u {vdd} 16.2u 0.4 17u 0.4 18u {vdd})"
ENABLE = ("pwl(0 0 5u {vdd} 7.8u {vdd} 7.801u 0 8.8u 0 8.801u {vdd} "
          "10u {vdd} 10.001u 0 10.3u 0 10.301u {vdd} "
          "11.583u {vdd} 11.584u 0 11.883u 0 11.884u {vdd} "
          "13.25u {vdd} 13.251u 0 13.55u 0 13.551u {vdd} "
          "16u {vdd} 16.2u 0.4 17u 0.4 18u {vdd})")
START = "pwl(0 0 21u 0 21.001u {vdd} 21.2u {vdd} 21.201u 0)"

# The drops follow each restart by 1.2 us plus a third of a period more each
# time, so that one of them falls in each CLK phase at any corner.
DROPS = (10.0e-6, 11.583e-6, 13.25e-6)
DROP_LENGTH = 0.3e-6
ENABLE_RISE = 8.8e-6
CHARGE_START = 14.5e-6
CHARGED = 14.503e-6
BROWNOUT = 16.0e-6
PULSE = 21.0e-6
PULSE_END = 21.2e-6

# settled half period, taken once Vc has settled after the ramp
SETTLED = (6.3e-6, 7.8e-6)

# 3 pC into each cap with the supply valid, enough to lift the cap that is
# held by its reset switch above VTH too. The caps are reached by their
# flattened names.
CHARGE = """
Icharge1 0 xdut.c1 pwl(0 0 14.5u 0 14.5002u 1m 14.5028u 1m 14.503u 0)
Icharge2 0 xdut.c2 pwl(0 0 14.5u 0 14.5002u 1m 14.5028u 1m 14.503u 0)
"""

# The busy flop is forced set from the start of the brown-out for 6 us, in
# place of the 1 us power-up preset of the other benches. Trim mode must stay
# low all the same, because TRIM_RST_N is low.
BUSY_PRESET = {"circuits/trim_logic.spice": {
    '"+preset_busy_ns=1000"': '"+preset_busy_from_ns=16200" "+preset_busy_ns=6000"'}}

SAVES = ["v(clk)", "v(vdd)", "v(en)", "v(vref)", "v(xdut.c1)", "v(xdut.c2)", "v(xdut.vth)",
         "v(xdut.trim)"]

# No CLK phase may be shorter than this share of the settled half period.
SHORTEST_PHASE_PCT = 40.0


def case_windows(table, vdd):
    """Each case as (start of its window, time its start-up is counted from)."""
    valid = measure.crossings(table["time"], table["v(vdd)"], 0.9 * vdd, rising=True)
    if valid.size != 2:
        raise measure.MeasureError(f"the supply reaches 90% {valid.size} times, 2 expected")
    return {"ramp": (valid[0], valid[0]), "enable": (ENABLE_RISE - 1.0e-6, ENABLE_RISE),
            "drop": (DROPS[0], DROPS[0] + DROP_LENGTH), "charged": (CHARGE_START, CHARGED),
            "brownout": (BROWNOUT, valid[1]), "pulse": (PULSE, PULSE_END)}


def case_phases(time, clk, supply, vdd, windows, excluded):
    """Clock phases by case, each taken by the case in whose window it ends.

    A phase that holds an excluded instant is dropped: the charge forced onto
    the running capacitor ends that phase early by itself. So is a phase that
    begins or ends with the supply below 90% of its value, where CLK follows
    a collapsing supply through its mid level and no logic downstream runs.
    """
    starts = sorted(start for start, _ in windows.values())
    edges = measure.mid_edges(time, clk, vdd, starts[0])
    valid = np.interp(edges, time, supply) >= 0.9 * vdd
    by_case = {case: [] for case in windows}
    for index, (begin, end) in enumerate(zip(edges[:-1], edges[1:])):
        if any(begin < instant < end for instant in excluded):
            continue
        if not (valid[index] and valid[index + 1]):
            continue
        for case, (start, _) in windows.items():
            later = [other for other in starts if other > start]
            if start <= end < (later[0] if later else np.inf):
                by_case[case].append(end - begin)
    return by_case


def drop_levels(time, clk, vdd):
    """CLK level (1 high, 0 low) at each EN drop; both levels must occur."""
    levels = [int(np.interp(drop, time, clk) > 0.5 * vdd) for drop in DROPS]
    if len(set(levels)) != 2:
        raise measure.MeasureError("the EN drops did not fall in both CLK phases")
    return levels


def figures(table, vdd):
    time, clk = table["time"], table["v(clk)"]
    windows = case_windows(table, vdd)
    a = simulate.divider_ratio()
    vc = a * table["v(vref)"] - table["v(xdut.vth)"]
    out = []

    # states that the cases name
    for cap in ("c1", "c2"):
        level = np.interp(CHARGED, time, table[f"v(xdut.{cap})"])
        out.append((f"charged_{cap}_mv", 1e3 * level))
    out.append(("charged_vth_mv", 1e3 * np.interp(CHARGED, time, table["v(xdut.vth)"])))
    trim_high = table["v(xdut.trim)"] > 0.5 * vdd
    out.append(("trim_high_after_ramp", float(np.any(trim_high & (time > windows["ramp"][0])))))
    for index, level in enumerate(drop_levels(time, clk, vdd)):
        out.append((f"drop{index + 1}_clk_high", float(level)))

    keep = (time >= SETTLED[0]) & (time <= SETTLED[1])
    period, _ = measure.period_stats(time[keep], clk[keep], vdd)
    half = 0.5 * period
    out.append(("settled_half_period_ns", 1e9 * half))

    phases = case_phases(time, clk, table["v(vdd)"], vdd, windows, excluded=[CHARGED])
    starts = sorted(start for start, _ in windows.values()) + [time[-1]]
    for case, (start, origin) in windows.items():
        delay = measure.first_full_cycle(time, clk, vdd, origin)
        out.append(("startup_us", 1e6 * delay))
        if not phases[case]:
            raise measure.MeasureError(f"no whole CLK phase in the {case} case")
        shortest = 100.0 * min(phases[case]) / half
        out.append((f"{case}_shortest_phase_pct", shortest))
        out.append(("phase_pct", shortest))

        # Vc at the first full cycle, and over the last two cycles before
        # the next case, once ptat has had the most time that the case allows
        first = np.interp(origin + delay, time, vc)
        out.append((f"{case}_first_cycle_vc_mv", 1e3 * first))
        end = starts[starts.index(start) + 1]
        late = (time >= end - 2 * period) & (time < end)
        out.append((f"{case}_end_vc_mv", 1e3 * float(np.mean(vc[late]))))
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
    simulate.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
