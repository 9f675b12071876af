#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sim.py  whole macro at typical, frequency and clock plot
# ----------------------------------------------------------------------------
"""Runs the macro at tt, 1.8 V, 27 C with code 64 on the pins and prints its
frequency. Models come from the kit's own library file, so this runs without
signoff."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from comrel import measure, simulate  # noqa: E402
from comrel.spicedata import read_table  # noqa: E402

LEAF_CELLS = ("bias", "ota", "mirror", "array", "divider", "ptat", "comp", "core",
              "strongarm", "pulldown")
SAVES = simulate.OSC_SAVES + ["v(xdut.c1)", "v(xdut.c2)"]
STOP = simulate.OSC_STOP


# The project's corners carry the kit's passive corners with the transistors.
PASSIVES = {"tt": ("nom", "nom", "res_typical__cap_typical"),
            "ss": ("high", "high", "res_high__cap_high"),
            "ff": ("low", "low", "res_low__cap_low")}


def header_text(corner, vdd, temp, passives=None):
    """Model lines for a corner of the specification, from the kit's own files,
    with Gear integration as in the sign-off configuration.

    passives names the corner whose resistor and capacitor files are taken,
    for the crossings of transistors against passives.
    """
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    res, cap, rescap = PASSIVES[passives or corner]
    return (f".lib {combined}/sky130.lib.spice {corner}\n"
            f".include {combined}/continuous/parameters_res_{res}.spice\n"
            f".include {combined}/continuous/parameters_cap_{cap}.spice\n"
            f".include {combined}/rescap/{rescap}.spice\n"
            f".option method=gear\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def write_spiceinit(folder):
    """The kit's models need HSPICE compatibility; signoff sets it for its own runs."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")


def prepare(folder, corner="tt", vdd=1.8, temp=27, passives=None):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    header = folder / "header.spice"
    header.write_text(header_text(corner, vdd, temp, passives))
    netlist = folder / "cells.spice"
    includes = [ROOT / "circuits" / f"{cell}.spice" for cell in LEAF_CELLS]
    includes.append(pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    netlist.write_text("".join(f".include {path}\n" for path in includes))
    write_spiceinit(folder)
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                      SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=str(vdd))


def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"] * 1e6
    keep = (time >= 3.5) & (time <= 4.25)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    top.plot(time[keep], table["v(clk)"][keep], color="black")
    top.set_ylabel("CLK (V)")
    bottom.plot(time[keep], 1e3 * table["v(xdut.c1)"][keep], label="C1")
    bottom.plot(time[keep], 1e3 * table["v(xdut.c2)"][keep], label="C2")
    bottom.set_ylabel("ramp (mV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    figure.suptitle("COMREL at tt, 1.8 V, 27 C, code 64 (make sim)", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv[1:])
    folder = ROOT / "build" / "sim"
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)

    body = simulate.macro_stimulus("{vdd}", "pwl(0 0 0.2u 0 0.201u {vdd})")
    body += "\n.param code=64\n" + simulate.control("sim.txt", SAVES, STOP)
    simulate.run("sim", "COMREL whole macro at typical", body)
    table = read_table(folder / "sim.txt", ["time"] + SAVES)
    period, duty = measure.period_stats(table["time"], table["v(clk)"], 1.8,
                                        simulate.OSC_SETTLE)
    vc_change = simulate.window_vc_change(table, 1.8, *simulate.OSC_WINDOW)
    print(f"freq_mhz = {1e-6 / period:.4f}")
    print(f"vc_change_pct = {vc_change:.3g}")
    print(f"duty_pct = {100 * duty:.2f}")
    if args.plot:
        plot(table, ROOT / args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
