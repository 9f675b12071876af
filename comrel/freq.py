# ----------------------------------------------------------------------------
# freq.py  frequency after one trim at 27 C and 1.8 V
# ----------------------------------------------------------------------------
"""Runs as ``python3 -m comrel.freq``: trims once at 27 C and 1.8 V, then runs
the macro with that code at both supply ends and both temperature ends, with
each MIM drawn to its typical capacitance for the corner's cap setting."""

import math
import re
import sys

from comrel import measure, simulate, trim

# Nominal cap_mim_m3_1 parameters of the kit (sw_cap_mim_ca, sw_cap_mim_dw).
TYPICAL_CA = 2.0e-15
TYPICAL_DW_UM = 0.15
PROBE_SIDES_UM = (20.0, 40.0)
TRIM_TEMP_C = 27
TRIM_VDD = 1.8
SUPPLIES = (1.62, 1.98)
TEMPERATURES_C = (-40, 85)

MIM_DECK = """
Vprobe20 a20 0 dc 0 ac 1
Vprobe40 a40 0 dc 0 ac 1
XC20 a20 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC40 a40 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40
.control
set num_threads=1
ac lin 1 1meg 1meg
let c20 = abs(i(vprobe20))/(2*pi*1e6)
let c40 = abs(i(vprobe40))/(2*pi*1e6)
echo c20_farad = $&c20
echo c40_farad = $&c40
.endc
"""


def design_side():
    """The side that the top cell gives the core."""
    text = (simulate.ROOT / "circuits" / "comrel.spice").read_text()
    found = re.findall(r"^\+\s*side=([0-9.]+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise measure.MeasureError("the top cell's side is not given exactly once")
    return float(found[0])


def typical_side(c_small, c_large, side):
    """Side at this corner with the typical capacitance of the design side."""
    small, large = PROBE_SIDES_UM
    root_ca = (math.sqrt(c_large) - math.sqrt(c_small)) / (large - small)
    dw = math.sqrt(c_small) / root_ca - small
    target = TYPICAL_CA * (side + TYPICAL_DW_UM) ** 2
    return math.sqrt(target) / root_ca - dw


def corner_side(header=None):
    """Side that gives the design's typical capacitance with this run's MIM corner."""
    folder = simulate.run("mim", "COMREL MIM capacitance at the corner", MIM_DECK, macro=False,
                          header=header)
    log = (folder / "mim.log").read_text()
    return typical_side(trim.parse_value(log, "c20_farad"), trim.parse_value(log, "c40_farad"),
                        design_side())


def trimmed_code(header=None):
    """Code that the controller finds at 27 C and 1.8 V."""
    entry = trim.run_trim("en", "normal", temp=TRIM_TEMP_C, vdd=TRIM_VDD, header=header)
    return trim.trim_result(entry, TRIM_VDD)[0]


def run_code(code, side, vdd, celsius, prefix="freq", header=None):
    """Frequency in Hz of the macro at a fused code; prints Vc's change."""
    name = f"{prefix}_{vdd:.2f}_{celsius}".replace(".", "p").replace("-", "m")
    frequency, vc_change = simulate.oscillator_frequency(name, code, temp=celsius, vdd=vdd,
                                                         side=side, header=header)
    print(f"vc_change_pct = {vc_change:.3g}")
    return frequency


def main(argv):
    code = trimmed_code()
    print(f"trim_code = {code}")
    side = corner_side()
    print(f"mim_side_um = {side:.4f}")

    for vdd in SUPPLIES:
        for celsius in TEMPERATURES_C:
            print(f"freq_mhz = {run_code(code, side, vdd, celsius) * 1e-6:.6g}")
    simulate.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
