#!/usr/bin/env python3
"""whole circuit from a forced start"""

# Each memory gate and each comparator latch is held at a rail by a bench switch until RST_N is
# released, so the bias wait must define them again before calibration A.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import whole  # noqa: E402
import measure  # noqa: E402

COPIERS = ("xa1", "xa2", "xb1", "xb2")
COMPARATORS = ("xcmplo", "xcmphi")
GATES = [f"xtop.xloop.{copier}.g" for copier in COPIERS]
STARTS = {
    "low": {"gate": "0", "q": "0", "qb": "vdd"},
    "high": {"gate": "vdd", "q": "vdd", "qb": "0"},
}


def forcing(start):
    rails = STARTS[start]
    lines = [
        "* forced start, every switch lets go as RST_N is released",
        f"VFORCE force 0 pwl(0 {{vdd}} {whole.RELEASE} {{vdd}} {whole.RELEASE + 2e-9} 0)",
        ".model forcing sw vt={vdd/2} vh=0 ron=100 roff=1e12",
    ]
    for copier, gate in zip(COPIERS, GATES):
        lines.append(f"SG{copier} {gate} {rails['gate']} force 0 forcing")
    for comparator in COMPARATORS:
        lines.append(f"SQ{comparator} xtop.{comparator}.q {rails['q']} force 0 forcing")
        lines.append(f"SQB{comparator} xtop.{comparator}.qb {rails['qb']} force 0 forcing")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in STARTS:
        sys.exit(f"usage: starts.py {'|'.join(STARTS)}")
    start = sys.argv[1]
    env = whole.environment()
    label = f"starts {start}"
    table = whole.convert(env, extra=forcing(start), probes=GATES, label=label)

    # Report the gates at the release, at the end of the bias wait and after calibration A's sample
    vdd = float(env["SIGNOFF_VDD"])
    times = table["time"]
    first_sample = measure.crossings(times, table["v(ioff_on)"], vdd / 2)
    if not first_sample:
        sys.exit(f"{label}: calibration A never sampled")
    moments = {
        "release": whole.RELEASE + 10e-9,
        "end of wait": first_sample[0] - 10e-9,
        "after sample": first_sample[0] + 2 * whole.PERIOD - 10e-9,
    }
    for name, moment in moments.items():
        values = ", ".join(f"{copier} {measure.value_at(times, table[f'v({gate})'], moment):.3f} V"
                           for copier, gate in zip(COPIERS, GATES))
        print(f"{label}: gates at {name} ({moment * 1e6:.2f} us): {values}")


if __name__ == "__main__":
    main()
