# ----------------------------------------------------------------------------
# supply.py  frequency against supply at both code ends
# ----------------------------------------------------------------------------
"""Runs as ``python3 -m comrel.supply``: the macro with the supply stepped
through 1.8, 1.62 and 1.98 V, once at code 0 and once at code 127, one
ngspice run each because the co-simulated controller allows one transient a
run."""

import sys

from comrel import post, simulate

CODES = (0, 127)

# Each level ends with a window over which Vc must have settled, so the
# supply steps only once it has; the first 1.2 us after a step settle the loop.
SUPPLY = "pwl(0 1.8 4.4u 1.8 4.42u 1.62 7.0u 1.62 7.02u 1.98 9.6u 1.98)"
ENABLE = "pwl(0 0 0.2u 0 0.201u 1.8 4.4u 1.8 4.42u 1.62 7.0u 1.62 7.02u 1.98)"
STOP = "9.6u"


def main(argv):
    for code in CODES:
        name = f"supply_{code}"
        body = simulate.macro_stimulus(SUPPLY, ENABLE)
        body += f"\n.param code={code}\n" + simulate.control(f"{name}.txt", simulate.OSC_SAVES, STOP)
        folder = simulate.run(name, f"COMREL supply steps at code {code}", body,
                              tables=[f"{name}.txt"])
        for figure, value in post.supply(folder / f"{name}.txt"):
            if figure != "change_pct":
                figure = f"code{code}_{figure}"
            print(f"{figure} = {value:.6g}")
    simulate.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
