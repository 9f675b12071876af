#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_divider.py  writes the divider and ptat's unit chain
# ----------------------------------------------------------------------------
"""Types out circuits/divider.spice whole, and the Rp chain of
circuits/ptat.spice between its two marker lines; the rest of ptat.spice is
hand-written."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNIT = "VSS sky130_fd_pr__res_high_po W=2.85 L=4.0"
LOWER = 23              # units from VSS to the tap, a = 23/80
TO_SINK = 10            # units from the tap to the sink node
UPPER = 47              # units from the sink node to VREF
RP_UNITS = 37           # Rp of ptat, 22.2 kohm
RP_BEGIN = "* Rp, 37 divider units in series (22.2 kohm)"
RP_END = "* sink, one XMN1, 3.3 uA out of the divider"
DIVIDER_COLUMNS = (5, 6)  # name and node widths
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


def divider():
    lines = [
        "* " + "-" * 76,
        "* divider.spice  threshold divider of one res_high_po unit",
        "* " + "-" * 76,
        "",
        ".subckt divider VREF VTH SINK VSS",
        "",
        "* Every unit is 2.85 um x 4.0 um (about 600 ohm with its head), so a = "
        f"{LOWER}/{LOWER + TO_SINK + UPPER}",
        "* holds at every corner and temperature. The ptat sink pulls from SINK, ten",
        "* units above the tap, for headroom. Typed out by scripts/gen_divider.py.",
        "",
        f"* lower leg, {LOWER} units from VSS to the tap",
        *chain("XR", 1, LOWER, "VSS", "VTH", "n", DIVIDER_COLUMNS),
        "",
        f"* upper leg, {TO_SINK} units from the tap to the sink node",
        *chain("XR", LOWER + 1, TO_SINK, "VTH", "SINK", "n", DIVIDER_COLUMNS),
        "",
        f"* upper leg, {UPPER} units from the sink node to VREF",
        *chain("XR", LOWER + TO_SINK + 1, UPPER, "SINK", "VREF", "n", DIVIDER_COLUMNS),
        "",
        "* filter, 5.0 pF MIM, bottom plate to VSS",
        "XCF VTH VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50",
        "",
        "* estimated wire load, threshold to both comparators",
        "Cwire_vth VTH VSS 20f",
        "",
        ".ends divider",
    ]
    return "\n".join(lines) + "\n"


def ptat(text):
    begin, end = text.index(RP_BEGIN), text.index(RP_END)
    head, _, tail = text[:begin], text[begin:end], text[end:]
    block = [RP_BEGIN,
             "* Vc is then VT ln 8 times a ratio of unit counts. Typed out by",
             "* scripts/gen_divider.py.",
             *chain("XRP", 1, RP_UNITS, "VSS", "SRC", "p", PTAT_COLUMNS), "", ""]
    return head + "\n".join(block) + tail


def main(argv):
    (ROOT / "circuits/divider.spice").write_text(divider())
    path = ROOT / "circuits/ptat.spice"
    path.write_text(ptat(path.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
