# ----------------------------------------------------------------------------
# crossed.py  frequency after trim with the two poly sheets crossed
# ----------------------------------------------------------------------------
"""Runs as ``python3 -m comrel.crossed`` at tt. The kit's res corners move the
res_high_po and res_generic_po sheets together, so this bench moves each sheet
alone to the ends of its spread, trims at 27 C and runs the macro with the code
found."""

import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from comrel import measure, simulate, trim

HIGH_PO = "sw_sky130_fd_pr__res_high_po_rs"
GENERIC_PO = "sw_rp1"
NOMINAL_FILE = "parameters_res_nom.spice"
TRIM_TEMP_C = 27

# label, sheet parameter, factor of its typical value
CASES = [
    ("high_po_0p856",    HIGH_PO,    0.856),
    ("high_po_1p135",    HIGH_PO,    1.135),
    ("generic_po_0p873", GENERIC_PO, 0.873),
    ("generic_po_1p153", GENERIC_PO, 1.153),
]


def crossed_header(folder, factor, parameter, label):
    """The run's header with one poly sheet alone scaled by factor."""
    header = Path(simulate.environment("SIGNOFF_HEADER"))
    text = header.read_text()
    found = re.findall(rf"^\.include (\S*{NOMINAL_FILE})$", text, flags=re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"the header does not include {NOMINAL_FILE} once")
    parameters = Path(found[0]).read_text()
    pattern = rf"^(\.param {parameter} = \{{)([0-9.]+)"
    if len(re.findall(pattern, parameters, flags=re.M)) != 1:
        raise measure.MeasureError(f"{parameter} is not defined once in {found[0]}")
    scaled = re.sub(pattern, lambda match: f"{match.group(1)}{float(match.group(2)) * factor:.4f}",
                    parameters, flags=re.M)

    # A later .param does not override the kit's value, so the file is replaced.
    copy = folder / f"res_{label}_{factor:.3f}.spice"
    copy.write_text(scaled)
    return simulate.header_copy(folder, f"header_{label}_{factor:.3f}.spice",
                                {found[0]: str(copy)})


def crossed_case(label, parameter, factor):
    """Trim and frequency of one case, in a run folder of its own."""
    folder = simulate.run_dir() / label
    folder.mkdir(exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    vdd = float(simulate.environment("SIGNOFF_VDD"))
    header = crossed_header(folder, factor, parameter, label)
    table = trim.run_trim("en", "normal", temp=TRIM_TEMP_C, header=header,
                          name=f"trim_{label}")
    code, _ = trim.trim_result(table, vdd)
    frequency, vc_change = simulate.oscillator_frequency(f"crossed_{label}", code,
                                                         temp=TRIM_TEMP_C, header=header)
    return code, frequency, vc_change


def main(argv):
    # One worker a case, each with its own folder, because the macro decks
    # rewrite their local copies of the project files.
    workers = min(len(CASES), len(os.sched_getaffinity(0)))
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(crossed_case, *zip(*CASES)))
    for (label, _, _), (code, frequency, vc_change) in zip(CASES, results):
        print(f"trim_code_{label} = {code}")
        print(f"vc_change_pct = {vc_change:.3g}")
        print(f"freq_{label}_mhz = {frequency * 1e-6:.6g}")
        print(f"freq_mhz = {frequency * 1e-6:.6g}")
    simulate.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
