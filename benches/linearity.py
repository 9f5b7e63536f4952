#!/usr/bin/env python3
"""integral nonlinearity of the calibrated code through the converter model"""

import os

import model

HITS = 8
EDGE_CODES = 8

# The sensor's codes run from about 219 to 1635 between -40 and 125 C.
MIN_CODES = 1700


def transitions(samples):
    """Input at which the code first reaches each value, midway between two ramp steps."""
    found = {}
    for (i0, c0), (i1, c1) in zip(samples, samples[1:]):
        for code in range(c0 + 1, c1 + 1):
            found.setdefault(code, (i0 + i1) / 2)
    return found


def best_line(points):
    n = len(points)
    mx = sum(x for x, _ in points) / n
    my = sum(y for _, y in points) / n
    slope = sum((x - mx) * (y - my) for x, y in points) / sum((x - mx) ** 2 for x, _ in points)
    return slope, my - slope * mx


def main():
    env = model.environment("linearity")
    temp = float(env["SIGNOFF_TEMP"])
    vdd = float(env["SIGNOFF_VDD"])

    # one front end and the corner's converter
    currents = model.frontend_currents(env, [(temp, vdd)])[0]
    parts = model.converter(env)
    image = model.compile_model(env)
    params = model.write_params(env, "model.params", currents, parts)

    # ramp Iin across the code range, HITS conversions a code
    iref = currents["ia"] + currents["ib"]
    lsb = iref / 2048
    offset = currents["iinn"] + currents["ical"]
    start = offset - 0.375 * iref - 4 * lsb
    stop = offset + 0.625 * iref + 4 * lsb
    count = int(round((stop - start) / lsb * HITS))
    samples = model.run_ramp(env, image, params, currents, start, stop, count)

    # Judge the codes that the ramp reaches, less a few at each end. The converter's input range
    # ends where the raw residue does, so the calibrated codes stop short of 2047 by calibration A's
    # offset (about 83 LSB at tt).
    codes = [c for _, c in samples]
    falls = sum(1 for a, b in zip(codes, codes[1:]) if b < a)
    low, high = EDGE_CODES, max(codes) - EDGE_CODES
    hits = {code: 0 for code in range(low, high + 1)}
    for code in codes:
        if code in hits:
            hits[code] += 1
    missing = [code for code, n in hits.items() if n == 0]
    found = transitions(samples)
    points = [(code, found[code]) for code in range(low + 1, high + 1) if code in found]
    if len(points) < MIN_CODES:
        model.fail(env, f"only {len(points)} code transitions between codes {low} and {high}")

    # measure INL against the best straight line through the transitions
    slope, intercept = best_line(points)
    inl = [(level - (slope * code + intercept)) / slope for code, level in points]
    with open(os.path.join(env["SIGNOFF_DIR"], "inl.txt"), "w") as handle:
        handle.write("# code inl_lsb\n")
        handle.writelines(f"{code} {value:.4f}\n" for (code, _), value in zip(points, inl))
    worst = max(inl, key=abs)
    worst_code = points[inl.index(worst)][0]
    print(f"linearity: {count} conversions, {len(points)} transitions, code step {slope / lsb:.5f} of Iref/2048")
    print(f"linearity: worst INL {worst:+.3f} LSB at code {worst_code}, {falls} falling steps, "
          f"{len(missing)} missing codes between {low} and {high}")
    print(f"code_low = {low}")
    print(f"code_high = {high}")
    print(f"missing_codes = {len(missing)}")
    print(f"falling_steps = {falls}")
    print(f"inl_lsb = {abs(worst):.3f}")


if __name__ == "__main__":
    main()
