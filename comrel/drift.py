# ----------------------------------------------------------------------------
# drift.py  frequency at fixed code against temperature
# ----------------------------------------------------------------------------
"""Runs as ``python3 -m comrel.drift``; one ngspice run for each code and
temperature, because the co-simulated controller allows one transient a run."""

import sys

from comrel import simulate

CODES = (0, 127)
REFERENCE_C = 27
TEMPERATURES_C = (-40, 85)


def drift_pct(frequency, reference):
    return 100.0 * (frequency / reference - 1.0)


def main(argv):
    for code in CODES:
        reference, vc_change = simulate.oscillator_frequency(f"drift_{code}_{REFERENCE_C}",
                                                             code, temp=REFERENCE_C)
        print(f"vc_change_pct = {vc_change:.3g}")
        print(f"freq_{code}_{REFERENCE_C}c_mhz = {reference * 1e-6:.6g}")
        for celsius in TEMPERATURES_C:
            frequency, vc_change = simulate.oscillator_frequency(f"drift_{code}_{celsius}",
                                                                 code, temp=celsius)
            print(f"vc_change_pct = {vc_change:.3g}")
            label = f"{abs(celsius)}c" if celsius >= 0 else f"m{abs(celsius)}c"
            print(f"freq_{code}_{label}_mhz = {frequency * 1e-6:.6g}")
            print(f"drift_pct = {drift_pct(frequency, reference):.4g}")
    simulate.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
