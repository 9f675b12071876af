# ----------------------------------------------------------------------------
# logic.py  controller testbench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Runs as ``python3 -m comrel.logic``: the search testbench on the RTL and on
the synthesized netlist, and the reset test on the RTL, and prints the sum of
their failure counts."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "logic"
RTL = ROOT / "rtl" / "trim_ctrl.sv"
NETLIST = ROOT / "build" / "logic" / "trim_ctrl_syn.v"
DEFAULT_DIR = ROOT / "build" / "logic_bench"

GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]


class LogicBenchError(RuntimeError):
    """A testbench did not compile, did not finish, or printed no count."""


def cell_models():
    folder = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
              / "libs.ref" / "sky130_fd_sc_hd" / "verilog")
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def runs():
    """Name, top module, sources and defines of each simulation."""
    search = [TESTS / "trim_model.sv", TESTS / "output_monitor.sv", TESTS / "trim_ctrl_tb.sv"]
    reset = [TESTS / "output_monitor.sv", TESTS / "trim_reset_tb.sv"]
    return [
        ("search_rtl", "trim_ctrl_tb",  search + [RTL],                    []),
        ("reset_rtl",  "trim_reset_tb", reset + [RTL],                     []),
        ("search_syn", "trim_ctrl_tb",  search + [NETLIST] + cell_models(), GATE_DEFINES),
    ]


# ---------------------------------------------------------------- log
def parse_failures(text):
    """The count of the one 'failures = N' line of a testbench log."""
    found = re.findall(r"^failures = (\d+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise LogicBenchError(f"'failures =' printed {len(found)} times, once expected")
    return int(found[0])


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


# ---------------------------------------------------------------- runs
def run_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_DIR)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def execute(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run([str(part) for part in command], cwd=cwd,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LogicBenchError(f"{command[0]} exit {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def build_netlist(folder):
    """Synthesizes the controller if make finds the netlist missing or stale."""
    execute(["make", "logic"], folder / "make.log", ROOT)
    if not NETLIST.is_file():
        raise LogicBenchError(f"make logic wrote no {NETLIST}")


def simulate(folder, name, top, sources, defines):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    execute(["iverilog", "-g2012", *defines, "-s", top, "-o", image, *sources],
            folder / f"{name}_compile.log", folder)
    log = folder / f"{name}.log"
    text = execute(["vvp", "-n", image], log, folder)
    try:
        count = parse_failures(text)
    except LogicBenchError as error:
        raise LogicBenchError(f"{name}: {error}, see {log}") from None
    for line in failure_lines(text):
        print(f"{name}: {line}", file=sys.stderr)
    return count


def main(argv):
    folder = run_dir()
    try:
        build_netlist(folder)
        total = sum(simulate(folder, *run) for run in runs())
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
