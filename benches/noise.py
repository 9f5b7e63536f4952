#!/usr/bin/env python3
"""noise per conversion at 27 C, an estimate from .noise"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

ROOT = os.getcwd()
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
PERIOD = 0.5e-6

# A copier's own slow noise is memorized and taken back out when it sends, at least a period later
# and at most three (A1: memorize in the first period of a step, send in both periods of the next).
# Weighting by 1 - cos(2 pi f 3T) keeps the least of that cancellation.
SEND_DELAY = 3 * PERIOD


def assemble(deck, header, netlist):
    """A bench deck with the corner's models and cells, includes made absolute."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    body = [re.sub(r"^\.include\s+spice/", f".include {ROOT}/spice/", line, flags=re.IGNORECASE)
            for line in lines[1:]]
    includes = [f".include {header}", f".include {netlist}"]

    # The comparators only load the replica outputs here. When the bench's cell list leaves them
    # out, take their schematic, so that the loads stay those of the circuit.
    with open(netlist) as handle:
        cells = handle.read().lower()
    if any(re.search(r"\bft_comparator\s*$", line, re.IGNORECASE) for line in body) \
            and ".subckt ft_comparator" not in cells:
        print(f"noise: {os.path.basename(deck)} takes the comparator from its schematic", flush=True)
        includes.append(f".include {ROOT}/spice/ft_comparator.spice")
    return "\n".join([lines[0]] + includes + body) + "\n"


def run(deck, env):
    name = os.path.basename(deck)
    path = os.path.join(env["SIGNOFF_DIR"], name)
    with open(path, "w") as handle:
        handle.write(assemble(deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    print(f"noise: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", name], cwd=env["SIGNOFF_DIR"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.MULTILINE):
        sys.exit(f"noise: {name} failed, see {path}.log")
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
        try:
            figures[key] = float(value)
        except ValueError:
            sys.exit(f"noise: {name} printed '{key} = {value}'")
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        sys.exit(f"noise: {deck} printed no {' '.join(missing)}")


def spectrum(env, name, frequency):
    """One wrdata spectrum, on the transfer's own frequency grid."""
    table = measure.read_table(os.path.join(env["SIGNOFF_DIR"], name), ["frequency", "onoise_spectrum"])
    if len(table["frequency"]) != len(frequency) or any(
            abs(a - b) > 1e-6 * b for a, b in zip(table["frequency"], frequency)):
        sys.exit(f"noise: {name} is not on the transfer's frequency grid")
    return table["onoise_spectrum"]


def group(device):
    """Where a noise source sits: the copiers (with their loop), the front end and mirror array, or the bench."""
    parts = device.split(".")
    if "xloop" in parts or any(part.startswith("xcmp") for part in parts):
        return "copier"
    if "xfe" in parts or "xmir" in parts:
        return "frontend"
    return "bench"


def held_sources(env, raw, held_ohm):
    """Each device's noise on the hold capacitor as held current, per root Hz."""
    vectors = measure.read_raw(os.path.join(env["SIGNOFF_DIR"], raw))
    if "frequency" not in vectors:
        sys.exit(f"noise: {raw} has no frequency")
    sources = {device: [value / held_ohm for value in density]
               for device, density in measure.noise_sources(vectors).items()}
    return vectors["frequency"], sources


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"noise: not run by signoff, missing {' '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    transfer_json = measure.load_transfer(os.path.join(ROOT, "benches", "transfer.json"))

    # simulate the front end alone and the copiers on the real mirror array
    frontend = run("benches/noise_frontend.sp", env)
    need(frontend, ("iref", "code"), "noise_frontend.sp")
    copier = run("benches/copier_noise.sp", env)
    need(copier, ("transfer_f3db_mhz", "held_ohm_sample", "held_ohm_low", "held_ohm_high"), "copier_noise.sp")
    iref = frontend["iref"]

    # read the sampling transfer
    table = measure.read_table(os.path.join(env["SIGNOFF_DIR"], "copier_transfer.txt"), ["frequency", "transfer"])
    frequency, transfer = table["frequency"], table["transfer"]
    bandwidth = measure.sampled_variance(frequency, [1.0] * len(frequency), transfer) / transfer[0] ** 2
    print(f"noise: sampling transfer -3 dB at {copier['transfer_f3db_mhz']:.2f} MHz, "
          f"noise bandwidth {bandwidth / 1e6:.2f} MHz")

    # weight Iin - Ioff and the calibration input by two samples a period apart
    def input_lsb(name):
        density = spectrum(env, name, frequency)
        variance = 0.5 * measure.sampled_variance(frequency, density, transfer, PERIOD, 1)
        return measure.code_noise_lsb(variance, 0.0, iref)

    conversion_input = input_lsb("noise_conversion.txt")
    calibration_input = input_lsb("noise_calibration.txt")
    print(f"noise: Iin - Ioff alone {conversion_input:.3f} LSB per conversion, "
          f"calibration input {calibration_input:.3f} LSB, frozen at power-up")

    # take the sampling step: front-end noise common to both samples, copier noise in each
    sample_freqs, sources = held_sources(env, "copier_sample.raw", copier["held_ohm_sample"])
    sample = {"frontend": 0.0, "copier": 0.0, "bench": 0.0}
    contributions = {}
    for device, density in sources.items():
        where = group(device)
        if where == "frontend":
            variance = 0.5 * measure.sampled_variance(sample_freqs, density, None, PERIOD, 1)
        else:
            variance = 0.5 * measure.sampled_variance(sample_freqs, density, None, SEND_DELAY, -1)
        sample[where] += variance
        contributions[device] = variance

    # take the worse held current of a later step, every source weighted as stored and sent back out
    # The references' slow noise is shared by every step of a conversion and only scales the code,
    # so the same weight stands in for it.
    steps = []
    for case in ("low", "high"):
        step_freqs, sources = held_sources(env, f"copier_step_{case}.raw", copier[f"held_ohm_{case}"])
        step = {"frontend": 0.0, "copier": 0.0, "bench": 0.0}
        variances = {}
        for device, density in sources.items():
            variances[device] = measure.sampled_variance(step_freqs, density, None, SEND_DELAY, -1)
            step[group(device)] += variances[device]
        total = step["frontend"] + step["copier"]
        print(f"noise: later step at the {case} held current, {1e9 * math.sqrt(total):.2f} nA rms per sample")
        steps.append((total, step, variances))
    _, step, variances = max(steps, key=lambda item: item[0])
    for device, variance in variances.items():
        contributions[device] = contributions.get(device, 0.0) + variance / 6

    # sum the parts in LSB of the code
    frontend_lsb = measure.code_noise_lsb(sample["frontend"], step["frontend"], iref)
    copier_lsb = measure.code_noise_lsb(sample["copier"], step["copier"], iref)
    bench_lsb = measure.code_noise_lsb(sample["bench"], step["bench"], iref)
    quant_lsb = 1 / math.sqrt(12)
    rms_lsb = math.sqrt(frontend_lsb ** 2 + copier_lsb ** 2 + quant_lsb ** 2)
    lsb_c = measure.lsb_in_c(frontend["code"], transfer_json)
    print(f"noise: bench sources left out, {bench_lsb:.3f} LSB")
    circuit = sorted(((variance, device) for device, variance in contributions.items()
                      if group(device) != "bench"), reverse=True)
    share = sum(variance for variance, _ in circuit)
    for variance, device in circuit[:8]:
        print(f"noise: {100 * variance / share:5.1f} % from {device}")
    print(f"noise: {lsb_c:.4f} C per LSB at code {frontend['code']:.0f}")
    print("noise: ngspice's devices are silent in transient, so this is an estimate from .noise")
    print(f"transfer_f3db_mhz = {copier['transfer_f3db_mhz']:.4f}")
    print(f"transfer_bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"input_lsb = {conversion_input:.4f}")
    print(f"cal_noise_lsb = {calibration_input:.4f}")
    print(f"frontend_lsb = {frontend_lsb:.4f}")
    print(f"copier_lsb = {copier_lsb:.4f}")
    print(f"quant_lsb = {quant_lsb:.4f}")
    print(f"rms_lsb = {rms_lsb:.4f}")
    print(f"rms_c = {rms_lsb * lsb_c:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"noise: {error}")
