#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_divider.py  writes the divider and ptat's unit chain
# ----------------------------------------------------------------------------
"""Types out circuits/divider.spice whole, and the Rp chain of
circuits/ptat.spice between the line that opens with RP_MARK and the one that
opens with SINK_MARK; the rest of ptat.spice is hand-written.

Vc follows Rth/Rp and a = LOWER/(LOWER + UPPER), so x = Vc/VTH moves by
about 4.5% a unit of RP_UNITS, and more finely with LOWER and UPPER."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- unit counts
UNIT_W, UNIT_L = 2.85, 4.0          # about 600 ohm with its heads
UNIT_OHMS = 600.0
LOWER     = 130                     # VSS to the tap
UPPER     = 36                      # tap to VREF
JOIN      = 2                       # SINK to the tap
RP_UNITS  = 22                      # Rp of ptat
FILTER_UNITS = 10                    # filter MIM units of FILTER_SIDE
FILTER_SIDE  = 30                   # um, the drawn generator's largest

UNIT = f"VSS sky130_fd_pr__res_high_po W={UNIT_W} L={UNIT_L}"
RP_MARK = "* Rp,"
SINK_MARK = "* sink,"
DIVIDER_COLUMNS = (6, 6)            # name and node widths
PTAT_COLUMNS = (6, 5)


def chain(prefix, first, count, bottom, top, node, widths):
    """count units in series from bottom to top, numbered from first."""
    name_width, node_width = widths
    lines = []
    below = bottom
    for index in range(first, first + count):
        above = top if index == first + count - 1 else f"{node}{index}"
        name = f"{prefix}{index}"
        lines.append(f"{name:<{name_width}}{above:<{node_width}}{below:<{node_width}}{UNIT}")
        below = above
    return lines


def kohm(units):
    return f"{units * UNIT_OHMS / 1e3:.1f} kohm"


def divider():
    total = LOWER + UPPER
    thevenin = LOWER * UPPER / total
    filters = [f"XCF{index} VTH VSS sky130_fd_pr__cap_mim_m3_1 W={FILTER_SIDE} L={FILTER_SIDE}"
               for index in range(1, FILTER_UNITS + 1)]
    lines = [
        "* " + "-" * 76,
        "* divider.spice  threshold divider of one res_high_po unit",
        "* " + "-" * 76,
        "",
        ".subckt divider VREF VTH SINK VSS",
        "",
        f"* Every unit is {UNIT_W} um x {UNIT_L} um, so a = {LOWER}/{total} and Rth = "
        f"{thevenin:.2f} units",
        f"* ({kohm(thevenin)}) hold at every corner and temperature. Typed out by",
        "* scripts/gen_divider.py.",
        "",
        f"* lower leg, {LOWER} units",
        *chain("XR", 1, LOWER, "VSS", "VTH", "n", DIVIDER_COLUMNS),
        "",
        f"* upper leg, {UPPER} units",
        *chain("XR", LOWER + 1, UPPER, "VTH", "VREF", "n", DIVIDER_COLUMNS),
        "",
        f"* sink join, {JOIN} units",
        "* The sink's current reaches the tap through these, so they set only its",
        "* headroom, not Vc.",
        *chain("XR", total + 1, JOIN, "VTH", "SINK", "n", DIVIDER_COLUMNS),
        "",
        f"* filter, {FILTER_UNITS} MIM units, bottom plates on VSS",
        *filters,
        "",
        "* estimated wire load, threshold to both comparators",
        "Cwire_vth VTH VSS 20f",
        "",
        ".ends divider",
    ]
    return "\n".join(lines) + "\n"


def ptat(text):
    begin = re.search(rf"^{re.escape(RP_MARK)}", text, flags=re.M).start()
    end = re.search(rf"^{re.escape(SINK_MARK)}", text, flags=re.M).start()
    block = [f"{RP_MARK} {RP_UNITS} divider units in series ({kohm(RP_UNITS)})",
             "* Vc is then VT ln 5 times a ratio of unit counts. Typed out by",
             "* scripts/gen_divider.py.",
             *chain("XRP", 1, RP_UNITS, "VSS", "SRC", "p", PTAT_COLUMNS), "", ""]
    return text[:begin] + "\n".join(block) + text[end:]


def main(argv):
    (ROOT / "circuits/divider.spice").write_text(divider())
    path = ROOT / "circuits/ptat.spice"
    path.write_text(ptat(path.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
