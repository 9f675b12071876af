# ----------------------------------------------------------------------------
# simulate.py  macro decks for the command benches
# ----------------------------------------------------------------------------
"""Writes a deck around the signoff header and netlist and runs ngspice."""

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Files that a macro deck includes after the header and the leaf cells.
MACRO_FILES = ("circuits/trim_logic.spice", "circuits/comrel.spice", "benches/fixture.spice")

# The controller's compiled model, as trim_logic.spice names it.
LOGIC_MODEL = "$ROOT/build/logic/trim_logic"

# Lines of an ngspice log that void a run: those that start with the first
# word, and those that hold any of the others. ngspice can abort a transient
# and still exit 0 with part of a table written.
FAILURE_START = "error"
FAILURE_WORDS = ("simulation interrupted", "unable to open", "mismatched xspice",
                 "timestep too small", "simulation(s) aborted", "undefined parameter",
                 "cannot compute substitute", "too few parameters", "too many parameters",
                 "fatal error", "unknown subckt", "no such vector")


class SimulationError(RuntimeError):
    """ngspice failed, or its log shows an error."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run the bench through signoff")
    return value


def run_dir():
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def local_copy(folder, relative, replace=None):
    """Copy of a project file with $ROOT filled in, in the run folder.

    replace maps a file's relative path to {old text: new text}.
    """
    text = (ROOT / relative).read_text()
    if LOGIC_MODEL in text:
        # ngspice lowercases the strings of a model line, so the compiled
        # controller is copied into the run folder under a lower-case name.
        shutil.copyfile(ROOT / LOGIC_MODEL.replace("$ROOT/", ""), folder / "trim_logic.vvp")
        text = text.replace(LOGIC_MODEL, "trim_logic.vvp")
    text = text.replace("$ROOT", str(ROOT))
    for old, new in (replace or {}).get(relative, {}).items():
        if old not in text:
            raise SimulationError(f"{relative}: no '{old}' to replace")
        text = text.replace(old, new)
    target = folder / ("root_" + relative.replace("/", "_"))
    target.write_text(text)
    return target


def deck_text(folder, title, body, macro=True, temp=None, vdd=None, replace=None,
              header=None):
    lines = [title, f".include {header or environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if macro:
        lines += [f".include {local_copy(folder, name, replace)}" for name in MACRO_FILES]
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


def check_log(deck, text):
    """Raise on the first line of an ngspice log that voids the run."""
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(FAILURE_START) or any(word in lowered for word in FAILURE_WORDS):
            raise SimulationError(f"{deck}: {line.strip()}")


def header_copy(folder, name, replacements):
    """Copy of the run's header in folder with each old text, found exactly
    once, replaced by its new text."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    for old, new in replacements.items():
        count = text.count(old)
        if count != 1:
            raise SimulationError(f"the header holds '{old}' {count} times, not once")
        text = text.replace(old, new)
    target = folder / name
    target.write_text(text)
    return target


def run(name, title, body, macro=True, temp=None, vdd=None, replace=None, header=None,
        tables=()):
    """Run one deck in the run folder; returns the folder.

    tables are the files that the deck writes. They are removed before the
    run, so that a run that writes none can never be read in place of it.
    """
    folder = run_dir()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for table in tables:
        (folder / table).unlink(missing_ok=True)
    deck.write_text(deck_text(folder, title, body, macro, temp, vdd, replace, header))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    check_log(deck, text)
    missing = [table for table in tables if not (folder / table).is_file()]
    if missing:
        raise SimulationError(f"{deck}: wrote no {', '.join(missing)}")
    return folder


def report_cpu():
    """Print the processor time of the ngspice runs this bench has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def macro_stimulus(supply, en, trim_clk="0", trim_rst="0", trim_start="0"):
    """Voltage sources for the fixture's pin drivers, one SPICE source each."""
    return "\n".join([
        f"Vsupply   vdd_src        0 {supply}",
        f"Ven       en_src         0 {en}",
        f"Vtrim_clk trim_clk_src   0 {trim_clk}",
        f"Vrst      trim_rst_src   0 {trim_rst}",
        f"Vstart    trim_start_src 0 {trim_start}",
    ])


CONTROL = """
.control
set num_threads=1
save {saves}
tran 2n {stop}{tmax}
set wr_singlescale
set wr_vecnames
wrdata {table} {saves}
.endc
"""


def control(table, saves, stop, tmax=None):
    """Transient of 2 ns steps; tmax lifts the largest step where nothing oscillates."""
    return CONTROL.format(table=table, saves=" ".join(saves), stop=stop,
                          tmax=f" 0 {tmax}" if tmax else "")


# ---------------------------------------------------------------- oscillator
# ptat's Vc comes within 1% of its value at most 2.4 us after enable at
# 0.2 us, so the frequency is taken from 3.0 us on, here and in the deck
# benches, and every window checks that Vc has settled over it.
OSC_WINDOW = (3.0e-6, 4.4e-6)
OSC_SETTLE = OSC_WINDOW[0]
OSC_STOP = f"{OSC_WINDOW[1] * 1e6:g}u"
OSC_SAVES = ["v(clk)", "v(xdut.vth)", "v(vref)"]


def divider_ratio():
    """a of the divider, as the unit counts that its netlist states."""
    text = (ROOT / "circuits" / "divider.spice").read_text()
    found = re.findall(r"\ba = (\d+)/(\d+)\b", text)
    if len(found) != 1:
        raise SimulationError("the divider does not state a = LOWER/TOTAL exactly once")
    lower, total = map(int, found[0])
    return lower / total


def window_vc_change(table, supply, start, stop):
    """Change of Vc = a VREF - VTH across a window, in percent; raises if unsettled."""
    from comrel import measure

    vc = divider_ratio() * table["v(vref)"] - table["v(xdut.vth)"]
    return measure.vc_change_pct(table["time"], vc, table["v(clk)"], supply, start, stop)


def window_figures(table, supply, start, stop):
    """Frequency in Hz over a window, and the change of Vc across it in percent."""
    from comrel import measure

    time, clock = table["time"], table["v(clk)"]
    keep = (time >= start) & (time <= stop)
    # Three cycles at the least, because code 0 at ss runs near 3 MHz.
    frequency = measure.frequency(time[keep], clock[keep], supply, cycles=3)
    return frequency, window_vc_change(table, supply, start, stop)


def oscillator_frequency(name, code, temp=None, vdd=None, side=None, header=None):
    """Frequency in Hz and Vc's change in percent over the window of the macro
    enabled at 0.2 us with a fused code."""
    from comrel.spicedata import read_table

    replace = None
    if side:
        replace = {"benches/fixture.spice": {"trim_fail comrel": f"trim_fail comrel side={side:.4f}"}}
    body = macro_stimulus("{vdd}", "pwl(0 0 0.2u 0 0.201u {vdd})")
    body += f"\n.param code={code}\n" + control(f"{name}.txt", OSC_SAVES, OSC_STOP)
    folder = run(name, f"COMREL oscillator at code {code}", body, temp=temp, vdd=vdd,
                 replace=replace, header=header, tables=[f"{name}.txt"])
    table = read_table(folder / f"{name}.txt", ["time"] + OSC_SAVES)
    supply = float(vdd if vdd is not None else environment("SIGNOFF_VDD"))
    return window_figures(table, supply, *OSC_WINDOW)
