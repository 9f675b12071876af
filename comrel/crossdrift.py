# ----------------------------------------------------------------------------
# crossdrift.py  drift after trim with transistors against high passives
# ----------------------------------------------------------------------------
"""Runs as ``python3 -m comrel.crossdrift`` at ff. The kit's ff corner carries
its low resistor and capacitor files, so this bench swaps in the high ones,
trims at 27 C and 1.8 V, and runs the macro with the code at 1.62 V from -40
to 85 C, each MIM drawn to its typical capacitance."""

import re
import sys
from pathlib import Path

from comrel import drift, freq, simulate

REFERENCE_C = 27
TEMPERATURES_C = (-40, 85)
RUN_VDD = 1.62

# The header's passive files, each moved to the kit's high corner.
PASSIVE_FILES = (
    (r"parameters_res_[a-z]+\.spice", "parameters_res_high.spice"),
    (r"parameters_cap_[a-z]+\.spice", "parameters_cap_high.spice"),
    (r"rescap/res_[a-z]+__cap_[a-z]+\.spice", "rescap/res_high__cap_high.spice"),
    (r"rescap/res_[a-z]+__cap_[a-z]+__lin\.spice", "rescap/res_high__cap_high__lin.spice"),
)


def high_passives_header(folder):
    """The run's header with its resistor and capacitor corner files set high."""
    text = Path(simulate.environment("SIGNOFF_HEADER")).read_text()
    replacements = {}
    for pattern, high in PASSIVE_FILES:
        found = re.findall(rf"/({pattern})$", text, flags=re.M)
        if len(found) != 1:
            raise simulate.SimulationError(f"the header includes {len(found)} files like "
                                           f"{high}, not one")
        replacements[f"/{found[0]}\n"] = f"/{high}\n"
    return simulate.header_copy(folder, "header_passives_high.spice", replacements)


def main(argv):
    header = high_passives_header(simulate.run_dir())
    code = freq.trimmed_code(header)
    print(f"trim_code = {code}")
    side = freq.corner_side(header)
    print(f"mim_side_um = {side:.4f}")

    frequencies = {}
    for celsius in (REFERENCE_C,) + TEMPERATURES_C:
        frequencies[celsius] = freq.run_code(code, side, RUN_VDD, celsius, "crossdrift", header)
        label = f"{celsius}c" if celsius >= 0 else f"m{-celsius}c"
        print(f"freq_{label}_mhz = {frequencies[celsius] * 1e-6:.6g}")
    for celsius in TEMPERATURES_C:
        print(f"drift_pct = {drift.drift_pct(frequencies[celsius], frequencies[REFERENCE_C]):.4g}")
    simulate.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
