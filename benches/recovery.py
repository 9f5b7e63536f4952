#!/usr/bin/env python3
"""whole circuit recovering from an out-of-range conversion"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import whole  # noqa: E402
import measure  # noqa: E402

# Push 10 uA, about one Iref, into bus B while the first temperature conversion samples, which
# puts the residue far outside its range, then judge the conversion after it.
EXCESS = 10e-6
INJECT_UNTIL = 50e-6
STOP = whole.FIRST_CODE + whole.CONVERSION_PERIODS * whole.PERIOD + whole.PERIOD / 2
INJECTION = f"""* excess input during the first temperature sample
BEXCESS 0 xtop.xloop.bus_b i = time < {INJECT_UNTIL} ? {EXCESS} * v(iin) / {{vdd}} : 0
"""


def main():
    env = whole.environment()
    workdir = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    transfer = measure.load_transfer(os.path.join(whole.ROOT, "benches", "transfer.json"))
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(whole.SPICEINIT)

    # ideal conversion of the DC currents
    currents = whole.dc_currents(whole.run_ngspice("dc.sp", whole.dc_deck(env), workdir))
    ideal = measure.ideal_code(currents)
    print(f"recovery: ideal calibrated code {ideal:.2f}")

    # whole transient with the excess input
    whole.run_ngspice("whole.sp", whole.transient_deck(env, stop=STOP, extra=INJECTION), workdir)
    names = ["time", "v(valid)"] + [f"v({bit})" for bit in whole.CODE_BITS]
    table = measure.read_table(os.path.join(workdir, "whole.txt"), names)
    times = table["time"]
    rises = measure.crossings(times, table["v(valid)"], vdd / 2)
    if len(rises) < 2:
        sys.exit(f"recovery: {len(rises)} VALID pulses, two conversions expected")
    codes = []
    for rise in rises[:2]:
        code = measure.bus_value(times, [table[f"v({bit})"] for bit in whole.CODE_BITS],
                                 rise + whole.PERIOD / 4, vdd / 2)
        codes.append(code)
        print(f"recovery: code {code} at {rise * 1e6:.2f} us")

    # judge the conversion after the out-of-range one
    error = (codes[1] - ideal) * measure.lsb_in_c(codes[1], transfer)
    print(f"overrange_code = {codes[0]}")
    print(f"recovered_error_c = {abs(error):.3f}")


if __name__ == "__main__":
    main()
