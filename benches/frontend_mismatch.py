#!/usr/bin/env python3
"""front end under mismatch, trimmed at 27 C and converted ideally"""

# The copier buses are regulated virtual grounds, so the mirror outputs are held at the bus
# voltage here, as in the accuracy bench.

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import whole  # noqa: E402
import measure  # noqa: E402

ROOT = os.getcwd()
TEMPS = (-40.0, 27.0, 125.0)


def deck(env):
    sweeps = """dc temp -40 125 165
let code = 1024 + 1024*(-0.25 + 2*(-i(vinp) - i(vinn) + i(vcal))/(-(i(via) + i(vib))))
let cold = code[0]
let hot = code[1]
echo "code at -40 = $&cold"
echo "code at 125 = $&hot"
dc temp 27 28 1
let code = 1024 + 1024*(-0.25 + 2*(-i(vinp) - i(vinn) + i(vcal))/(-(i(via) + i(vib))))
let middle = code[0]
echo "code at 27 = $&middle"
"""
    return f"""front end and mirror array under mismatch
{whole.includes(env, ['ft_frontend'])}
VDD vdd 0 {{vdd}}
XFE ip ic vdd 0 ft_frontend
XMIR ip ic ia ib i0 iinp iinn ical ioff lvllo lvlhi vbn vnc vdd 0 ft_mirror
{whole.MIRROR_LOADS}.control
set num_threads=1
{sweeps}
.endc
.end
"""


def code_for(temp, transfer):
    """Code that the nominal transfer reads as temp, by bisection."""
    low, high = 0.0, 2048.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if measure.temperature(middle, transfer) < temp:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def main():
    env = whole.environment()
    transfer = measure.load_transfer(os.path.join(ROOT, "benches", "transfer.json"))

    # simulate the three temperatures
    log = whole.run_ngspice("frontend_mismatch.sp", deck(env), env["SIGNOFF_DIR"])
    codes = {float(temp): float(code) for temp, code in re.findall(r"^code at (\S+) = (\S+)", log, re.M)}
    if sorted(codes) != sorted(TEMPS):
        sys.exit("frontend_mismatch: a temperature gave no code")

    # trim once at 27 C, then read both ends
    trim = code_for(27.0, transfer) - codes[27.0]
    errors = {temp: measure.temperature(codes[temp] + trim, transfer) - temp for temp in (-40.0, 125.0)}
    print(f"frontend_mismatch: untrimmed code at 27 C {codes[27.0]:.2f}, trim {trim:+.2f} LSB")
    print(f"trim_lsb = {trim:.3f}")
    print(f"error_cold_c = {errors[-40.0]:.4f}")
    print(f"error_hot_c = {errors[125.0]:.4f}")
    print(f"trimmed_error_c = {abs(measure.worst(list(errors.values()))):.4f}")


if __name__ == "__main__":
    main()
