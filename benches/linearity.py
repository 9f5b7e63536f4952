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


def measure_inl(samples, edge=EDGE_CODES, min_codes=MIN_CODES):
    """INL of each code transition against the best straight line, in LSB of that line.

    samples are (input, code) pairs of a rising ramp. The codes that the ramp reaches are judged,
    less edge codes at each end."""
    if len(samples) < 2:
        raise model.measure.MeasureError("the ramp holds fewer than two conversions")
    codes = [c for _, c in samples]
    falls = sum(1 for a, b in zip(codes, codes[1:]) if b < a)
    low, high = min(codes) + edge, max(codes) - edge
    hits = {code: 0 for code in range(low, high + 1)}
    for code in codes:
        if code in hits:
            hits[code] += 1
    missing = [code for code, n in hits.items() if n == 0]
    found = transitions(samples)
    points = [(code, found[code]) for code in range(low + 1, high + 1) if code in found]
    if len(points) < min_codes:
        raise model.measure.MeasureError(f"only {len(points)} code transitions between codes {low} and {high}")
    slope, intercept = best_line(points)
    inl = [(code, (level - (slope * code + intercept)) / slope) for code, level in points]
    return {"low": low, "high": high, "slope": slope, "inl": inl, "falls": falls, "missing": missing}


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

    # measure INL against the best straight line through the transitions
    try:
        result = measure_inl(samples)
    except model.measure.MeasureError as error:
        model.fail(env, str(error))
    points, low, high = result["inl"], result["low"], result["high"]
    missing, falls, slope = result["missing"], result["falls"], result["slope"]
    worst_code, worst = max(points, key=lambda item: abs(item[1]))
    with open(os.path.join(env["SIGNOFF_DIR"], "inl.txt"), "w") as handle:
        handle.write("# code inl_lsb\n")
        handle.writelines(f"{code} {value:.4f}\n" for code, value in points)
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
