#!/usr/bin/env python3
"""Calibration currents at DC"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import whole  # noqa: E402

NAMES = ("ia", "ib", "i0", "ical", "ioff", "iinp", "iinn")


def main():
    env = whole.environment()

    # simulate the whole bench's operating point of the front end and mirror array
    log = whole.run_ngspice("calibration_currents.sp", whole.dc_deck(env), env["SIGNOFF_DIR"])
    currents = whole.dc_currents(log)
    missing = [name for name in NAMES if name not in currents]
    if missing:
        sys.exit(f"calibration_currents: no {' '.join(missing)}")

    # print each current in units of the reference halves' sum
    unit = currents["ia"] + currents["ib"]
    print(f"unit_ua = {unit * 1e6:.5f}")
    for name in NAMES:
        print(f"{name}_ua = {currents[name] * 1e6:.5f}")
        print(f"{name}_unit = {currents[name] / unit:.6f}")


if __name__ == "__main__":
    main()
