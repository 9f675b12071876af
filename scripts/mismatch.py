#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py  block mismatch runs for the model's yield
# ----------------------------------------------------------------------------
"""python3 scripts/mismatch.py [--samples N]

Runs each block's mismatch at tt, 1.8 V, 27 C with fixed seeds and writes
model/mismatch.csv, which the model bench reads for its yield. The comp,
mirror, match and sa benches run through signoff sim; the loop and MIM pair
decks run here on the kit's tt_mm library, one seed a sample."""

import argparse
import csv
import io
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from sim import header_text, write_spiceinit  # noqa: E402
from comrel import model, simulate  # noqa: E402

OUT = ROOT / "build" / "mismatch"
TARGET = ROOT / "model" / "mismatch.csv"
VREF_V = 0.6

# signoff bench, printed figure, and how a sample becomes the term's error
SIGNOFF_TERMS = [
    ("comparator_offset", "comp",   "offset_mv",      lambda x: 1e-3 * x),
    ("rext_mirror",       "mirror", "rext_ratio_pct", lambda x: 1e-2 * x),
    ("replica_match",     "match",  "mismatch_pct",   lambda x: 1e-2 * x),
    ("sa_offset",         "sa",     "offset_mv",      lambda x: 1e-3 * x),
]

MIM_DECK = """COMREL MIM pair mismatch
{header}
.param side={side}
Vprobe1 a1 0 dc 0 ac 1
Vprobe2 a2 0 dc 0 ac 1
XC1 a1 0 sky130_fd_pr__cap_mim_m3_1 W={{side}} L={{side}}
XC2 a2 0 sky130_fd_pr__cap_mim_m3_1 W={{side}} L={{side}}
.control
ac lin 1 1meg 1meg
let ratio = abs(i(vprobe1))/abs(i(vprobe2))
echo c_ratio = $&ratio
.endc
.end
"""


def mm_header(folder, seed):
    """tt_mm models, with the seed as an option ahead of the library.

    A setseed line in .spiceinit left the draws different from run to run,
    while .option seed repeats them.
    """
    text = header_text("tt", 1.8, 27)
    if text.count("sky130.lib.spice tt\n") != 1:
        raise RuntimeError("no single tt library line to replace")
    header = folder / "header.spice"
    header.write_text(f".option seed={seed}\n"
                      + text.replace("sky130.lib.spice tt\n", "sky130.lib.spice tt_mm\n"))
    write_spiceinit(folder)
    return header


def cells(folder):
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {ROOT}/circuits/{cell}.spice\n"
                               for cell in ("bias", "ota", "mirror", "array", "divider", "ptat")))
    return netlist


def ngspice(deck):
    """Runs a deck in its folder and returns its log, kept beside it."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    simulate.check_log(deck, text)
    if result.returncode != 0:
        raise RuntimeError(f"{deck}: ngspice exit {result.returncode}")
    return text


def loop_sample(seed):
    """a, Vc, k and the OTA offset of one sample at code 64."""
    folder = OUT / "loop" / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = mm_header(folder, seed)
    title, body = model.block_body(model.LOOP_DECK, {"code": 64})
    deck = folder / "loop.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {cells(folder)}\n{body}")
    log = ngspice(deck)
    a = model.value(log, "a_ratio")
    vref = model.value(log, "vref_v")
    vc = a * vref - model.value(log, "vth_v")
    return dict(a=a, vc=vc, k=model.value(log, "k_ratio"),
                ota_offset=1e-3 * model.value(log, "vos_mv"))


def mim_sample(seed, side):
    folder = OUT / "mim" / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = mm_header(folder, seed)
    deck = folder / "mim.sp"
    deck.write_text(MIM_DECK.format(header=f".include {header}", side=side))
    return model.value(ngspice(deck), "c_ratio")


def signoff_samples(samples, jobs):
    """Per-sample figures of the signoff benches, read from each sample's log."""
    out = OUT / "signoff"
    benches = sorted({bench for _, bench, _, _ in SIGNOFF_TERMS})
    # signoff sim exits 1 when a row is missed (comp_offset is), so each
    # sample's log is read instead, and a sample without its figure fails.
    subprocess.run(["signoff", "sim", "signoff/comrel.toml", *benches, "--corner", "tt",
                    "--samples", str(samples), "-j", str(jobs), "--out", str(out)],
                   cwd=ROOT, stdout=subprocess.DEVNULL)
    found = {}
    for term, bench, figure, convert in SIGNOFF_TERMS:
        folders = sorted((out / "spec" / bench).glob("tt_sample_*"))
        if len(folders) != samples:
            raise RuntimeError(f"{bench}: {len(folders)} sample folders, {samples} expected")
        numbers = []
        for folder in folders:
            # A deck prints its figures in run.log, and a post script in post.log.
            text = "".join(log.read_text(errors="replace")
                           for log in (folder / "run.log", folder / "post.log") if log.is_file())
            printed = re.findall(rf"^{figure} = ([-+0-9.eE]+)\s*$", text, flags=re.M)
            if len(printed) != 1:
                raise RuntimeError(f"{folder}: {figure} printed {len(printed)} times")
            numbers.append(convert(float(printed[0])))
        found[term] = numbers
    return found


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=min(6, len(os.sched_getaffinity(0))))
    args = parser.parse_args(argv[1:])
    seeds = range(1, args.samples + 1)

    side = f"{model.design_side():.4f}"
    with ThreadPoolExecutor(args.jobs) as pool:
        loops = list(pool.map(loop_sample, seeds))
        ratios = list(pool.map(lambda seed: mim_sample(seed, side), seeds))
    terms = signoff_samples(args.samples, args.jobs)

    rows = []
    for term, bench, figure, _ in SIGNOFF_TERMS:
        rows.append((term, statistics.stdev(terms[term]), f"signoff sim {bench} {figure}"))
    for term, source in (("a", "a"), ("vc", "vc"), ("k", "k")):
        numbers = [sample[source] for sample in loops]
        rows.append((term, statistics.stdev(numbers) / statistics.fmean(numbers),
                     f"benches/model/loop.sp {term}, relative"))
    rows.append(("ota_offset", statistics.stdev(sample["ota_offset"] for sample in loops),
                 "benches/model/loop.sp replica top less VREF, volts"))
    # Each capacitor's own sigma is that of the ratio of two over the square root of two.
    rows.append(("capacitor", statistics.stdev(ratios) / 2 ** 0.5,
                 "MIM pair of the design side, relative"))

    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    buffer = io.StringIO()
    buffer.write(f"# generated by scripts/mismatch.py (make mismatch) on {stamp}\n")
    buffer.write(f"# tt, 1.8 V, 27 C, {args.samples} samples, seeds 1 to {args.samples}; "
                 "sigma in volts for offsets, relative otherwise\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["term", "sigma", "source"])
    for term, sigma, source in rows:
        writer.writerow([term, f"{sigma:.6g}", source])
    TARGET.write_text(buffer.getvalue())
    print(buffer.getvalue(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
