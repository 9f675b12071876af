#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep.py  block sweeps recorded outside CI
# ----------------------------------------------------------------------------
"""python3 scripts/sweep.py {comp,divider,trim-rext,match-steps}

Each sweep writes build/sweeps/NAME.csv and prints it. Failures are recorded
as rows too, with the error in place of the figures."""

import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from sim import header_text, prepare, write_spiceinit  # noqa: E402
from comrel import post, simulate, trim  # noqa: E402

CORNERS = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 85)
OUT = ROOT / "build" / "sweeps"


def block_deck(deck, corner, vdd, temp, folder):
    """A block deck with its own model, supply and temperature lines replaced."""
    text = (ROOT / deck).read_text()
    text = re.sub(r"^\.(lib|temp)\b.*$", "", text, flags=re.M)
    text = re.sub(r"^\.param vdd\s*=.*$", "", text, flags=re.M)
    text = text.replace("../../circuits/", f"{ROOT}/circuits/")
    title, rest = text.split("\n", 1)
    target = folder / f"{Path(deck).stem}_{corner}_{vdd}_{temp}.sp"
    target.write_text(f"{title}\n{header_text(corner, vdd, temp)}\n{rest}")
    return target


def printed(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, flags=re.M)
        values[name] = float(found[-1]) if found else "missing"
    return values


def run_block(deck, names, cases):
    folder = OUT / Path(deck).stem
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    rows = []
    for corner, vdd, temp in cases:
        path = block_deck(deck, corner, vdd, temp, folder)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True)
        row = {"corner": corner, "vdd": vdd, "temp": temp}
        row.update(printed(result.stdout, names) if result.returncode == 0
                   else {name: f"ngspice exit {result.returncode}" for name in names})
        rows.append(row)
    return rows


def comp():
    cases = [(corner, vdd, temp) for corner in CORNERS for vdd in SUPPLIES for temp in TEMPERATURES]
    return run_block("benches/blocks/comp_td.sp", ["td_ns", "td_loop_ns", "trip_mv"], cases)


def divider():
    cases = [(corner, CORNERS[corner], temp) for corner in CORNERS for temp in TEMPERATURES]
    return run_block("benches/blocks/divider.sp", ["ratio"], cases)


def trim_rext():
    rows = []
    for case in ("open", "short"):
        folder = OUT / f"trim_{case}"
        folder.mkdir(parents=True, exist_ok=True)
        prepare(folder, "tt", 1.8, 27)
        row = {"corner": "tt", "rext": case}
        try:
            table = trim.run_trim("en", case)
            code, fail = trim.trim_result(table, 1.8)
            row.update(code=code, trim_fail=fail)
        except Exception as error:  # recorded, not hidden
            row.update(code="error", trim_fail=str(error))
        rows.append(row)
    return rows


def match_steps():
    rows = []
    for corner in ("ss", "ff"):
        folder = OUT / f"match_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        prepare(folder, corner, CORNERS[corner], 27)
        body = (ROOT / "benches/match.sp").read_text().split("\n", 1)[1]
        simulate.run("match", "COMREL match bench at a corner", body, macro=False)
        figures = dict(post.match(folder, CORNERS[corner]))
        rows.append({"corner": corner, "max_step_pct": figures["max_step_pct"],
                     "min_step_pct": figures["min_step_pct"]})
    return rows


SWEEPS = {"comp": comp, "divider": divider, "trim-rext": trim_rext, "match-steps": match_steps}


def main(argv):
    if len(argv) != 2 or argv[1] not in SWEEPS:
        print(f"usage: sweep.py {{{','.join(SWEEPS)}}}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    rows = SWEEPS[argv[1]]()
    path = OUT / f"{argv[1]}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(path.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
