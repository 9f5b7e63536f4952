#!/usr/bin/env python3
"""Calibration check windows from the circuit's own currents"""

import concurrent.futures
import json
import os
import random
import re
import subprocess
import sys

import crossings
import run_config

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "calcheck")
RESULTS = os.path.join(WORK, "results.json")
JOBS = 2
SAMPLES = 30

# Corners, their 27 C runs, the crossings, passives against transistors, and the conditions of
# make crossings-whole
CONDITIONS = [
    ("tt", "tt", 1.8, 27, None),
    ("slow", "ss", 1.62, -40, "high"),
    ("fast", "ff", 1.98, 125, "low"),
    ("slow_27", "ss", 1.62, 27, "high"),
    ("fast_27", "ff", 1.98, 27, "low"),
    *crossings.CORNERS,
    ("ss_hot", "ss", 1.62, 125, "high"),
    ("ff_cold", "ff", 1.62, -40, "low"),
    ("ff_room", "ff", 1.62, 27, "low"),
    ("ff_hot", "ff", 1.62, 125, "low"),
]

BENCHES = {
    "calibration_currents": ['command = "python3 benches/calibration_currents.py"',
                             'cell = ["ft_pnp_pair", "ft_opamp", "ft_mirror"]'],
    "copier_error": ['deck = "benches/copier_error.sp"'],
}

# Each job is a bench at a condition, with mismatch samples or none
JOBS_TO_RUN = ([("calibration_currents", name, 0) for name, *_ in CONDITIONS]
               + [("copier_error", name, 0) for name, *_ in CONDITIONS]
               + [("calibration_currents", name, SAMPLES) for name in ("tt", "slow", "fast")])


def config_path(condition):
    return os.path.join(WORK, f"calcheck_{condition}.toml")


# Each condition has its own configuration, and each run its own folder, so that runs side by side
# never share one.
def write_config(condition):
    entry = next(entry for entry in CONDITIONS if entry[0] == condition)
    run_config.write(config_path(condition), f"calcheck_{condition}", "calibration currents and copier error only",
                     entry, BENCHES)


def parse_figures(text):
    figures = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M):
        figures[name] = float(value)
    return figures


def simulate(bench, condition, samples):
    out = os.path.join(WORK, "runs", f"{bench}_{condition}_{samples}")
    command = ["signoff", "sim", "-j", "1", "--out", os.path.relpath(out, ROOT),
               os.path.relpath(config_path(condition), ROOT), bench, "--corner", condition]
    if samples:
        command += ["--samples", str(samples)]
    print(f"calibration_windows: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr

    # Read each run's own log, one per sample
    runs = []
    for path in sorted(find_logs(out)):
        with open(path) as handle:
            figures = parse_figures(handle.read())
        if figures:
            figures["log"] = os.path.relpath(path, ROOT)
            runs.append(figures)
    failed = result.returncode != 0 or not runs or (samples and len(runs) != samples)
    print(f"calibration_windows: {bench} at {condition}: {len(runs)} runs{', failed' if failed else ''}",
          flush=True)
    if failed:
        print(output[-3000:], flush=True)
    return bench, condition, samples, runs, failed


def find_logs(folder):
    for base, _, files in os.walk(folder):
        for name in files:
            if name in ("command.log", "run.log"):
                yield os.path.join(base, name)


def run_all(only):
    for name, *_ in CONDITIONS:
        write_config(name)
    jobs = [job for job in JOBS_TO_RUN
            if not only or job[0] in only or job[1] in only or "@".join(map(str, job)) in only]
    print(f"calibration_windows: {len(jobs)} runs, {JOBS} at a time", flush=True)
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        for bench, condition, samples, runs, failed in pool.map(lambda job: simulate(*job), jobs):
            failures += failed
            store(f"{bench}@{condition}@{samples}", {"runs": runs, "failed": failed})
    return failures


# Read the stored results again before each write, so that runs of this script side by side keep
# each other's results.
def store(key, entry):
    results = {}
    if os.path.exists(RESULTS):
        with open(RESULTS) as handle:
            results = json.load(handle)
    results[key] = entry
    with open(RESULTS, "w") as handle:
        json.dump(results, handle, indent=1)


# decoder arithmetic, as in rtl/ft_decoder.sv
WEIGHT0 = [4096 >> k for k in range(13)]
WEIGHT1 = [(k + 1) * (4096 >> k) for k in range(13)]
ONE_UNIT = 8192
COUNTS_PER_LSB = 8
CODE_AT_CAL_A = 768


def decode(digits):
    v0 = v1 = 0
    for k, digit in enumerate(digits):
        signed = (digit - 1) * (-1) ** k
        v0 += signed * WEIGHT0[k]
        v1 += signed * WEIGHT1[k]
    return v0, v1


def divide(numerator, denominator):
    dividend, divisor = abs(numerator), abs(denominator)
    quotient = 0x7FFFFF if dividend >> 3 >= divisor else (dividend << 20) // divisor
    return -quotient if (numerator < 0) != (denominator < 0) else quotient


def forced(stream_a, stream_b):
    """A pair's streams with the first digits that the sequencer forces. The runs print the
    comparators' own first decisions, which sit on a level."""
    return [1] + list(stream_a[1:]), [2] + list(stream_b[1:])


def calibration_figures(stream_a, stream_b):
    """Calibration A's offset from its nominal value, B against A, both in LSB, the radix
    error and the denominator."""
    stream_a, stream_b = forced(stream_a, stream_b)
    v0_a, v1_a = decode(stream_a)
    v0_b, v1_b = decode(stream_b)
    numerator = v0_b - v0_a - ONE_UNIT
    denominator = v1_b - v1_a
    return {"cal_a_lsb": (v0_a + ONE_UNIT // 4) / COUNTS_PER_LSB,
            "span_lsb": numerator / COUNTS_PER_LSB,
            "radix": divide(numerator, denominator) / 2 ** 20,
            "denominator": denominator}


def code(stream_a, stream_b, stream, trim=0):
    stream_a, stream_b = forced(stream_a, stream_b)
    v0_a, v1_a = decode(stream_a)
    v0_b, v1_b = decode(stream_b)
    v0, v1 = decode(stream)
    delta = divide(v0_b - v0_a - ONE_UNIT, v1_b - v1_a)
    scaled = ((v0 - v0_a) << 20) - delta * (v1 - v1_a)
    return CODE_AT_CAL_A + ((scaled + (1 << 22)) >> 23) + trim


# behavioural residue loop on the sequencer's schedule, currents in units of I_A + I_B
def convert(sample, loop, forced=None):
    held = {"B": list(sample), "A": [0.0, 0.0]}

    def decide(current):
        seen = 2.0 * current
        return int(seen >= loop["level_lo"]) + int(seen >= loop["level_hi"])

    digits = [forced if forced is not None else decide(held["B"][0])]
    for step in range(1, 13):
        receiving, sending = ("A", "B") if step % 2 else ("B", "A")
        low, high = int(digits[-1] >= 1), int(digits[-1] >= 2)
        copiers = (0, 1) if sending == "A" else (2, 3)
        sent = sum(loop["gain"][c] * current + loop["offset"][c] for c, current in zip(copiers, held[sending]))
        first = low * loop["ia"] + high * loop["ib"] + loop["i0"] - sent
        second = high * loop["ia"] + low * loop["ib"] + loop["i0"] - sent
        held[receiving] = [first, second]
        digits.append(decide(first))
    return digits


def calibrate(loop):
    base = loop["ical"] - loop["ioff"]
    stream_a = convert((base, base), loop, forced=1)
    stream_b = convert((base + loop["ia"], base + loop["ib"]), loop, forced=2)
    return stream_a, stream_b


def loop_from(currents, copier, gains=None, offsets_na=None):
    unit_ua = currents["unit_ua"]
    gains = gains or [copier["copier_gain"]] * 4
    offsets_na = offsets_na or [copier["copier_offset_na"]] * 4
    return {"ia": currents["ia_unit"], "ib": currents["ib_unit"], "i0": currents["i0_unit"],
            "ical": currents["ical_unit"], "ioff": currents["ioff_unit"],
            "gain": gains, "offset": [offset / 1000.0 / unit_ua for offset in offsets_na],
            "level_lo": 0.25, "level_hi": 0.75}


# Copier mismatch, from make mismatch over 30 samples at tt: the error of one copy stayed within
# -1.6 to -15.1 nA over the whole held range. Each copier's offset is moved by that whole 13.5 nA
# span either way, and its gain by the span over a held range of one Iref (9.7 uA), which is wider
# than the samples showed.
COPIER_OFFSET_SPREAD_NA = 13.5
COPIER_GAIN_SPREAD = 13.5e-3 / 9.7


def copier_corners(copier):
    """Copier gains and offsets at the ends of the mismatch spread, each pair alike or split."""
    gain, offset = copier["copier_gain"], copier["copier_offset_na"]
    for gain_signs in ((1, 1, 1, 1), (-1, -1, -1, -1), (1, 1, -1, -1), (-1, -1, 1, 1), (1, -1, 1, -1)):
        for offset_signs in ((1, 1, 1, 1), (-1, -1, -1, -1), (1, 1, -1, -1), (-1, -1, 1, 1)):
            yield ([gain + sign * COPIER_GAIN_SPREAD for sign in gain_signs],
                   [offset + sign * COPIER_OFFSET_SPREAD_NA for sign in offset_signs])


def load_results():
    with open(RESULTS) as handle:
        results = json.load(handle)
    found = {}
    for key, entry in results.items():
        bench, condition, samples = key.split("@")
        if entry["failed"]:
            sys.exit(f"calibration_windows: {bench} at {condition} failed, rerun it")
        found[(bench, condition, int(samples))] = entry["runs"]
    return found


def streams_in_log(path):
    with open(path) as handle:
        text = handle.read()
    streams = {int(number): [int(digit) for digit in digits]
               for number, digits in re.findall(r"^[\w ]+: conversion (\d+) digits (\d{13})", text, re.M)}
    codes = [int(value) for value in re.findall(r"^[\w ]+: code (\d+) at", text, re.M)]
    return streams, codes


# the check of rtl/ft_calibration_check.sv, with its own constants
def rtl_windows():
    with open(os.path.join(ROOT, "rtl", "ft_calibration_check.sv")) as handle:
        values = dict(re.findall(r"localparam int (\w+)\s*=\s*(-?\d+);", handle.read()))
    names = ("ESCAPE_RUN", "CAL_A_LOW_LSB", "CAL_A_HIGH_LSB", "SPAN_LIMIT_LSB", "RADIX_SHIFT")
    return {name: int(values[name]) for name in names}


def check(stream_a, stream_b, windows):
    """Reasons to reject a calibration pair, empty when it is accepted."""
    stream_a, stream_b = forced(stream_a, stream_b)
    reasons = []
    for label, stream in (("A", stream_a), ("B", stream_b)):
        tail = [(digit - 1) * (-1) ** k for k, digit in enumerate(stream)][-windows["ESCAPE_RUN"]:]
        if tail[0] != 0 and all(signed == tail[0] for signed in tail):
            reasons.append(f"tail {label}")
    v0_a, v1_a = decode(stream_a)
    v0_b, v1_b = decode(stream_b)
    numerator, denominator = v0_b - v0_a - ONE_UNIT, v1_b - v1_a
    cal_a = (v0_a + ONE_UNIT // 4) / COUNTS_PER_LSB
    if not windows["CAL_A_LOW_LSB"] <= cal_a <= windows["CAL_A_HIGH_LSB"]:
        reasons.append(f"cal A {cal_a:.1f} LSB")
    if abs(numerator) > COUNTS_PER_LSB * windows["SPAN_LIMIT_LSB"]:
        reasons.append(f"span {numerator / COUNTS_PER_LSB:.1f} LSB")
    if not abs(numerator) << windows["RADIX_SHIFT"] < abs(denominator):
        reasons.append("radix " + (f"{100 * numerator / denominator:.2f} %" if denominator else "undefined"))
    return reasons


# whole-circuit logs and the conditions that they ran at
LOG_CONDITIONS = {"tt": "tt", "tt_27": "tt", "slow": "slow", "fast": "fast", "slow_27": "slow_27",
                  "fast_27": "fast_27", "slow_forced_low_start": "slow", "slow_forced_high_start": "slow",
                  "ss_cold": "slow", "ss_room": "slow_27", "ss_hot": "ss_hot", "ff_cold": "ff_cold",
                  "ff_room": "ff_room", "ff_hot": "ff_hot"}
SIGMAS = 4


def log_name(path):
    """A whole-bench log's run name: its corner folder for signoff's command.log, else its file name."""
    if os.path.basename(path) == "command.log":
        name = os.path.basename(os.path.dirname(path))
    else:
        name = os.path.basename(path).removesuffix(".log").removeprefix("whole_")
    return re.sub(r"_temp_27(\.0)?$", "_27", name)


def analyse(logs):
    found = load_results()
    windows = rtl_windows()
    quantities = ("cal_a_lsb", "span_lsb", "radix")

    # Model each condition at its nominal copier, and at the copier mismatch corners
    model, copier_low, copier_high = {}, {q: 0.0 for q in quantities}, {q: 0.0 for q in quantities}
    print("calibration_windows: model of each condition, nominal copier, then over the copier spread")
    print(f"{'condition':28s} {'gain':>8s} {'off nA':>7s} {'cal A':>7s} {'span':>6s} {'radix %':>8s} "
          f"{'cal A range':>15s} {'span range':>13s} {'radix range %':>15s}")
    for name, *_ in CONDITIONS:
        if ("calibration_currents", name, 0) not in found or ("copier_error", name, 0) not in found:
            sys.exit(f"calibration_windows: {name} has no results, run the script first")
        currents = found[("calibration_currents", name, 0)][0]
        copier = found[("copier_error", name, 0)][0]
        figures = calibration_figures(*calibrate(loop_from(currents, copier)))
        spread = [calibration_figures(*calibrate(loop_from(currents, copier, gains, offsets)))
                  for gains, offsets in copier_corners(copier)]
        model[name] = figures
        for q in quantities:
            copier_low[q] = min(copier_low[q], min(f[q] for f in spread) - figures[q])
            copier_high[q] = max(copier_high[q], max(f[q] for f in spread) - figures[q])
        a, b, r = ([f[q] for f in spread] for q in quantities)
        print(f"{name:28s} {copier['copier_gain']:8.5f} {copier['copier_offset_na']:7.2f} "
              f"{figures['cal_a_lsb']:7.2f} {figures['span_lsb']:6.2f} {100 * figures['radix']:8.3f} "
              f"{min(a):7.2f}..{max(a):<7.2f} {min(b):6.2f}..{max(b):<6.2f} "
              f"{100 * min(r):7.3f}..{100 * max(r):<7.3f}")

    # Spread calibration A over the mismatch samples of the currents
    sigmas = {}
    for (bench, condition, count), runs in sorted(found.items()):
        if bench != "calibration_currents" or not count:
            continue
        copier = found[("copier_error", condition, 0)][0]
        sampled = [calibration_figures(*calibrate(loop_from(run, copier))) for run in runs]
        shifts = [f["cal_a_lsb"] - model[condition]["cal_a_lsb"] for f in sampled]
        mean = sum(shifts) / len(shifts)
        spread = (sum((x - mean) ** 2 for x in shifts) / (len(shifts) - 1)) ** 0.5
        sigmas[condition] = spread
        print(f"{condition} mismatch, {len(sampled)} samples: cal A {min(shifts):+.2f} to {max(shifts):+.2f} LSB "
              f"about the nominal, mean {mean:+.2f}, sigma {spread:.2f} LSB; span "
              f"{min(f['span_lsb'] for f in sampled):.2f} to {max(f['span_lsb'] for f in sampled):.2f} LSB; "
              f"radix {100 * min(f['radix'] for f in sampled):.3f} to {100 * max(f['radix'] for f in sampled):.3f} %")

    # Decode the whole-circuit runs and compare them with the model
    runs, misses = {}, {q: [] for q in quantities}
    for path in logs:
        streams, codes = streams_in_log(path)
        name = log_name(path)
        if 0 not in streams or 1 not in streams:
            sys.exit(f"calibration_windows: {path} has no calibration streams")
        figures = calibration_figures(streams[0], streams[1])
        condition = LOG_CONDITIONS.get(name)
        line = (f"{name}: A {''.join(map(str, streams[0]))} B {''.join(map(str, streams[1]))}, "
                f"cal A {figures['cal_a_lsb']:.2f} LSB, span {figures['span_lsb']:.2f} LSB, "
                f"radix {100 * figures['radix']:.3f} %, denominator {figures['denominator']}")
        if 2 in streams and codes:
            line += f", code {code(streams[0], streams[1], streams[2])} against the run's {codes[0]}"
        if condition:
            runs.setdefault(condition, []).append(figures)
            for q in quantities:
                misses[q].append(figures[q] - model[condition][q])
            line += (f"; run less model: cal A {figures['cal_a_lsb'] - model[condition]['cal_a_lsb']:+.2f} LSB, "
                     f"radix {100 * (figures['radix'] - model[condition]['radix']):+.3f} %")
        print(line)
    if not runs:
        sys.exit("calibration_windows: no whole-circuit run given")

    # Expect each condition at its runs, or at the model moved by the model's largest misses
    expected = {}
    for name in model:
        expected[name] = {}
        for q in quantities:
            if name in runs:
                values = [f[q] for f in runs[name]]
            else:
                values = [model[name][q] + min(misses[q]), model[name][q] + max(misses[q])]
            expected[name][q] = (min(values), max(values))

    # Derive each bound, taking the mismatch sigma of the corner with the same process
    def sigma_for(name):
        process = next(process for condition, process, *_ in CONDITIONS if condition == name)
        return sigmas[{"tt": "tt", "ss": "slow", "ff": "fast"}[process]]

    low_a = min(expected[name]["cal_a_lsb"][0] + copier_low["cal_a_lsb"] - SIGMAS * sigma_for(name)
                for name in model)
    high_a = max(expected[name]["cal_a_lsb"][1] + copier_high["cal_a_lsb"] + SIGMAS * sigma_for(name)
                 for name in model)
    span = max(max(-expected[name]["span_lsb"][0] - copier_low["span_lsb"],
                   expected[name]["span_lsb"][1] + copier_high["span_lsb"]) for name in model)
    radix = max(max(-expected[name]["radix"][0] - copier_low["radix"],
                    expected[name]["radix"][1] + copier_high["radix"]) for name in model)
    limit = 2.0 ** -windows["RADIX_SHIFT"]
    for name in model:
        print(f"calibration_windows: {name} expects cal A {expected[name]['cal_a_lsb'][0]:.2f} to "
              f"{expected[name]['cal_a_lsb'][1]:.2f} LSB ({SIGMAS} sigma {SIGMAS * sigma_for(name):.2f}), span "
              f"{expected[name]['span_lsb'][0]:.2f} to {expected[name]['span_lsb'][1]:.2f} LSB, radix "
              f"{100 * expected[name]['radix'][0]:.3f} to {100 * expected[name]['radix'][1]:.3f} %")
    print(f"calibration_windows: copier spread cal A {copier_low['cal_a_lsb']:+.2f}/{copier_high['cal_a_lsb']:+.2f} LSB, "
          f"span {copier_low['span_lsb']:+.2f}/{copier_high['span_lsb']:+.2f} LSB, "
          f"radix {100 * copier_low['radix']:+.3f}/{100 * copier_high['radix']:+.3f} %")
    print(f"cal_a_low_needed_lsb = {low_a:.2f}")
    print(f"cal_a_high_needed_lsb = {high_a:.2f}")
    print(f"cal_a_window_margin_lsb = {min(low_a - windows['CAL_A_LOW_LSB'], windows['CAL_A_HIGH_LSB'] - high_a):.2f}")
    print(f"span_needed_lsb = {span:.2f}")
    print(f"span_margin_lsb = {windows['SPAN_LIMIT_LSB'] - span:.2f}")
    print(f"radix_needed_percent = {100 * radix:.3f}")
    print(f"radix_margin_percent = {100 * (limit - radix):.3f}")

    # Check every run's pair, and each broken stream against them
    rejected_good, accepted_broken = 0, 0
    for path in logs:
        streams, _ = streams_in_log(path)
        label = log_name(path)
        reasons = check(streams[0], streams[1], windows)
        rejected_good += bool(reasons)
        print(f"{label}: good pair {'rejected: ' + ', '.join(reasons) if reasons else 'accepted'}")
        for fault, stream in BROKEN:
            digits = [int(digit) for digit in stream]
            for role, pair in (("A", (digits, streams[1])), ("B", (streams[0], digits))):
                reasons = check(*pair, windows)
                accepted_broken += not reasons
                print(f"    {fault} as {role}: {', '.join(reasons) if reasons else 'ACCEPTED'}")
    print(f"good_rejected = {rejected_good}")
    print(f"broken_accepted = {accepted_broken}")

    # Stick a run's stream at one extreme from each digit on: such tails pass when they move the value
    # less than the windows
    tried, passed, largest, largest_code, moving = 0, 0, 0.0, 0, 0
    distinct = {}
    for path in logs:
        streams, _ = streams_in_log(path)
        distinct[tuple(tuple(streams[number]) for number in (0, 1, 2))] = streams
    for streams in distinct.values():
        truth = calibration_figures(streams[0], streams[1])
        first = code(streams[0], streams[1], streams[2])
        for start in range(1, 13):
            for extreme in (0, 2):
                for role in (0, 1):
                    pair = [list(streams[0]), list(streams[1])]
                    pair[role] = pair[role][:start] + [extreme] * (13 - start)
                    if pair == [streams[0], streams[1]]:
                        continue
                    tried += 1
                    if check(*pair, windows):
                        continue
                    passed += 1
                    moved = abs(calibration_figures(*pair)["span_lsb"] - truth["span_lsb"])
                    largest = max(largest, moved)
                    shift = abs(code(*pair, streams[2]) - first)
                    largest_code = max(largest_code, shift)
                    moving += shift > 5
    print(f"stuck_tails_accepted = {passed}")
    print(f"stuck_tails_tried = {tried}")
    print(f"stuck_tail_largest_span_shift_lsb = {largest:.2f}")
    print(f"stuck_tail_largest_first_code_shift_lsb = {largest_code}")
    print(f"stuck_tails_moving_first_code_over_5_lsb = {moving}")
    print(f"in_range_longest_signed_tail = {longest_signed_tail()}")


# Convert random inputs that stay in range, with each level up to Iref/8 off and copier errors
# beyond the built ones, and find the longest run of one sign at a stream's end.
def longest_signed_tail(conversions=20000):
    generator = random.Random(1)
    longest = 0
    for _ in range(conversions):
        loop = {"ia": 0.5, "ib": 0.5, "i0": 0.25 + generator.uniform(-0.005, 0.005),
                "gain": [1 + generator.uniform(-0.02, 0.02) for _ in range(4)],
                "offset": [generator.uniform(-0.002, 0.002) for _ in range(4)],
                "level_lo": 0.25 + generator.uniform(-0.125, 0.125),
                "level_hi": 0.75 + generator.uniform(-0.125, 0.125)}
        sample = generator.uniform(0.0, 0.5)
        signed = [(digit - 1) * (-1) ** k for k, digit in enumerate(convert((sample, sample), loop))]
        run = 0
        for value in reversed(signed):
            if value == 0 or value != signed[-1]:
                break
            run += 1
        longest = max(longest, run)
    return longest


# Streams whose residue left its range: late, stuck at the top from the fourth digit, and from the start
BROKEN = [("late_alternation", "1211120202020"), ("stuck_high", "1212222222222"), ("alternation", "2202020202020")]


def write_cases(logs):
    """Cases of tests/cases/calibration_streams.txt from whole-circuit logs."""
    rest = " ".join(["-"] * 6)
    lines = ["# Calibration stream cases of tests/rtl/ft_logic_tb.sv, written by",
             "# python3 scripts/calibration_windows.py cases LOG...",
             "#",
             "# name, loop (0 and 1 the runs' loops, 2 and 3 the stress loops), calibration pairs before the",
             "# first temperature conversion, READY expected, code rule (loop: every code against the loop,",
             "# none: unchecked, a number: the first code), then streams for A1 B1 A2 B2 A3 B3 A4 B4 and the",
             "# first temperature conversion, - for the loop's own digits.",
             "",
             "# the loops' own calibrations, accepted, and the stress loops, rejected at every repeat",
             "loop_plus 0 1 1 loop - - - - - - - - -",
             "loop_minus 1 1 1 loop - - - - - - - - -",
             "stress_plus 2 4 0 loop - - - - - - - - -",
             "stress_minus 3 4 0 loop - - - - - - - - -",
             "",
             "# broken streams at every repeat: READY stays low and codes go on",
             "exhausted_alternation 0 4 0 none " + " ".join(["2202020202020 -"] * 4) + " -",
             "exhausted_stuck_high_b 0 4 0 none " + " ".join(["- 1212222222222"] * 4) + " -",
             "",
             "# A good pair of the circuit whose IOFF sank 0.196 (I_A + I_B), ss, 27 C, 1.62 V. Calibration A",
             "# decodes 121.4 LSB high, outside the window of the present circuit, so the loop's own pair follows.",
             "old_offset_slow_27 0 2 1 loop 1221110122222 2021111221012 " + rest + " -"]
    for path in logs:
        streams, codes = streams_in_log(path)
        name = log_name(path)
        if not all(number in streams for number in (0, 1, 2)) or not codes:
            sys.exit(f"calibration_windows: {path} lacks a calibration or its first code")
        good_a, good_b, first = ("".join(map(str, streams[number])) for number in (0, 1, 2))
        lines += ["", f"# the {name} run's own streams, then each broken stream against them",
                  f"good_{name} 0 1 1 {codes[0]} {good_a} {good_b} {rest} {first}"]
        for fault, stream in BROKEN:
            lines.append(f"{fault}_a_{name} 0 2 1 loop {stream} {good_b} {rest} -")
            lines.append(f"{fault}_b_{name} 0 2 1 loop {good_a} {stream} {rest} -")

        # Leave the range in the last four digits only, which moves the value too little for the windows
        lines.append(f"tail_alternation_a_{name} 0 2 1 loop {late_escape(good_a)} {good_b} {rest} -")
        lines.append(f"tail_alternation_b_{name} 0 2 1 loop {good_a} {late_escape(good_b)} {rest} -")
    print("\n".join(lines))


def late_escape(stream):
    start = "0" if stream[8] == "2" else "2"
    other = "2" if start == "0" else "0"
    return stream[:9] + start + other + start + other


if __name__ == "__main__":
    if sys.argv[1:2] == ["analyse"]:
        analyse(sys.argv[2:])
    elif sys.argv[1:2] == ["cases"]:
        write_cases(sys.argv[2:])
    else:
        sys.exit(1 if run_all(sys.argv[1:]) else 0)
