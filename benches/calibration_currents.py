#!/usr/bin/env python3
"""Calibration currents at DC"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import whole  # noqa: E402

NAMES = ("ia", "ib", "i0", "ical", "ioff", "iinp", "iinn")


def deck(env):
    return f"""calibration currents: front end and mirror array at DC
{whole.includes(env, ['ft_frontend'])}
VDD vdd 0 {{vdd}}
XFE ip ic vdd 0 ft_frontend
XMIR ip ic ia ib i0 iinp iinn ical ioff lvllo lvlhi vbn vnc vdd 0 ft_mirror
{whole.MIRROR_LOADS}
.control
set num_threads=1
op
let ia = i(via)
let ib = i(vib)
let i0 = i(vi0)
let iinp = i(vinp)
let iinn = -i(vinn)
let ical = i(vcal)
let ioff = -i(voff)
{chr(10).join(f'echo "dc {name} = $&{name}"' for name in NAMES)}
.endc
.end
"""


def main():
    env = whole.environment()

    # simulate the operating point
    log = whole.run_ngspice("calibration_currents.sp", deck(env), env["SIGNOFF_DIR"])
    currents = {name: float(value) for name, value in re.findall(r"^dc (\w+) = (\S+)", log, re.M)}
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
