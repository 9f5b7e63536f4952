#!/usr/bin/env python3
"""whole circuit from a forced start"""

# Each memory gate and each comparator latch is held at a rail by a bench switch until RST_N is
# released, so the bias wait must define them again before calibration A. The start "unknown"
# forces nothing but runs logic whose outputs are unknown until its first clock edge.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import whole  # noqa: E402
import measure  # noqa: E402

COPIERS = ("xa1", "xa2", "xb1", "xb2")
# Each latch's output Q is the bench's node DLO or DHI, its other output QB is inside the comparator.
LATCHES = {"xcmplo": "dlo", "xcmphi": "dhi"}
GATES = [f"xtop.xloop.{copier}.g" for copier in COPIERS]
DRAINS = [f"xtop.xloop.{copier}.d" for copier in COPIERS]
NODES = {"bus A": "xtop.xloop.bus_a", "bus B": "xtop.xloop.bus_b", "replica": "xtop.xloop.rep",
         "low latch QB": "xtop.xcmplo.qb", "high latch QB": "xtop.xcmphi.qb"}
STARTS = {
    "low": {"gate": "0", "q": "0", "qb": "vdd"},
    "high": {"gate": "vdd", "q": "vdd", "qb": "0"},
    "unknown": None,
}
UNKNOWN_LOGIC = "ft_logic_unknown_start.vvp"


def forcing(start):
    rails = STARTS[start]
    if rails is None:
        return ""
    lines = [
        "* forced start, every switch lets go as RST_N is released",
        f"VFORCE force 0 pwl(0 {{vdd}} {whole.RELEASE} {{vdd}} {whole.RELEASE + 2e-9} 0)",
        ".model forcing sw vt={vdd/2} vh=0 ron=100 roff=1e12",
    ]
    for copier, gate in zip(COPIERS, GATES):
        lines.append(f"SG{copier} {gate} {rails['gate']} force 0 forcing")
    for comparator, output in LATCHES.items():
        lines.append(f"SQ{comparator} {output} {rails['q']} force 0 forcing")
        lines.append(f"SQB{comparator} xtop.{comparator}.qb {rails['qb']} force 0 forcing")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in STARTS:
        sys.exit(f"usage: starts.py {'|'.join(STARTS)}")
    start = sys.argv[1]
    env = whole.environment()
    label = f"starts {start}"
    logic = UNKNOWN_LOGIC if start == "unknown" else "ft_logic_cosim.vvp"
    if not os.path.isfile(os.path.join(whole.ROOT, "build", "logic", logic)):
        sys.exit(f"{label}: build/logic/{logic} is missing, run make starts")
    probes = GATES + DRAINS + list(NODES.values())
    table = whole.convert(env, extra=forcing(start), probes=probes, label=label, logic=logic).table

    # Report the states at the release, at the end of the bias wait and after calibration A's sample
    vdd = float(env["SIGNOFF_VDD"])
    times = table["time"]
    first_sample = [t for t in measure.crossings(times, table["v(ioff_on)"], vdd / 2) if t > whole.RELEASE]
    if not first_sample:
        sys.exit(f"{label}: calibration A never sampled")
    moments = {
        "release": whole.RELEASE + 10e-9,
        "end of wait": first_sample[0] - 10e-9,
        "after sample": first_sample[0] + 2 * whole.PERIOD - 10e-9,
    }
    for name, moment in moments.items():
        def level(node):
            return f"{measure.value_at(times, table[f'v({node})'], moment):.3f} V"
        gates = ", ".join(f"{copier} {level(node)}" for copier, node in zip(COPIERS, GATES))
        drains = ", ".join(f"{copier} {level(node)}" for copier, node in zip(COPIERS, DRAINS))
        others = ", ".join(f"{key} {level(node)}" for key, node in NODES.items())
        print(f"{label}: at {name} ({moment * 1e6:.2f} us): gates {gates}; drains {drains}; {others}")


if __name__ == "__main__":
    main()
