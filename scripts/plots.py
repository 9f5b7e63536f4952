#!/usr/bin/env python3
"""Datasheet plots from a signoff run"""

import argparse
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_RUN = os.path.join(ROOT, "build", "signoff", "foytherm")
DEFAULT_OUT = os.path.join(ROOT, "doc", "plots")
WORK = os.path.join(ROOT, "build", "plots")

CORNERS = ["tt", "slow", "fast"]
SAMPLES = 30
ERROR_LIMIT_C = 3.0
NOISE_LIMIT_C = 0.2
RELEASE_US = 10.0
WIDTH, HEIGHT, DPI = 640, 400, 100

NOISE_PARTS = [
    ("input_lsb", "input"),
    ("cal_noise_lsb", "calibration"),
    ("frontend_lsb", "front end"),
    ("copier_lsb", "copiers"),
    ("quant_lsb", "quantization"),
    ("rms_lsb", "total"),
]
NOISE_FIGURES = [name for name, _ in NOISE_PARTS] + ["rms_c"]
WHOLE_COLUMNS = ["time", "i(vdd)", "v(valid)", "v(ready)"]
PLOTS = ["trimmed_error.png", "inl.png", "noise.png", "startup.png"]

class InputError(Exception):
    pass


# Parsers, standard library only

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise InputError(f"{path}: cannot be read ({error.strerror})")


def parse_figures(text, path):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise InputError(f"{path}: line {number} has no number: {line.strip()}")
    return figures


def read_accuracy(path):
    figures = parse_figures(read_text(path), path)
    indices = sorted(int(name[5:]) for name in figures if re.fullmatch(r"temp_\d+", name))
    if not indices:
        raise InputError(f"{path}: no temp_k lines")
    points = []
    for k in indices:
        if f"reading_{k}" not in figures:
            raise InputError(f"{path}: temp_{k} has no reading_{k} line")
        points.append((figures[f"temp_{k}"], figures[f"reading_{k}"] - figures[f"temp_{k}"]))
    return sorted(points)


def read_inl(path):
    lines = [line.strip() for line in read_text(path).splitlines()]
    if not lines or not lines[0].startswith("#"):
        raise InputError(f"{path}: no '# code inl_lsb' header on the first line")
    points = []
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            points.append((int(fields[0]), float(fields[1])))
        except ValueError:
            raise InputError(f"{path}: line {number} is not 'code inl_lsb': {line}")
    if not points:
        raise InputError(f"{path}: no codes")
    return points


def read_noise(path):
    text = read_text(path)
    figures = parse_figures(text, path)
    missing = [name for name in NOISE_FIGURES if name not in figures]
    if missing:
        raise InputError(f"{path}: no line for {', '.join(missing)}")
    match = re.search(r"^noise: (\S+) C per LSB at code (\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise InputError(f"{path}: no line 'noise: X C per LSB at code N'")
    try:
        figures["c_per_lsb"] = float(match.group(1))
    except ValueError:
        raise InputError(f"{path}: C per LSB is not a number: {match.group(1)}")
    figures["lsb_code"] = int(match.group(2))
    return figures


def read_table(path, names):
    lines = read_text(path).splitlines()
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)} in the header line")
    columns = {name: [] for name in names}
    positions = [(name, header.index(name)) for name in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise InputError(f"{path}: line {number} has {len(fields)} columns, the header {len(header)}")
        try:
            for name, position in positions:
                columns[name].append(float(fields[position]))
        except ValueError:
            raise InputError(f"{path}: line {number} has a field that is not a number")
    if len(columns[names[0]]) < 2:
        raise InputError(f"{path}: fewer than two rows")
    return columns


def read_supply(path):
    match = re.search(r"^\.param vdd=(\S+)\s*$", read_text(path), re.MULTILINE)
    if not match:
        raise InputError(f"{path}: no line '.param vdd=...'")
    try:
        return float(match.group(1))
    except ValueError:
        raise InputError(f"{path}: the supply is not a number: {match.group(1)}")


def first_rise(times, values, level, after):
    for k in range(1, len(times)):
        before, now = values[k - 1], values[k]
        if before < level <= now:
            time = times[k - 1] + (level - before) * (times[k] - times[k - 1]) / (now - before)
            if time > after:
                return time
    return None


def sample_runs(folder, corner, count):
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise InputError(f"{folder}: cannot be listed ({error.strerror})")
    numbers = sorted(int(match.group(1)) for match in map(pattern.fullmatch, names) if match)
    if numbers != list(range(1, count + 1)):
        raise InputError(f"{folder}: {len(numbers)} runs {corner}_sample_N, expected {corner}_sample_1 to "
                         f"{corner}_sample_{count}")
    return [f"{corner}_sample_{number}" for number in numbers]


# Inputs of every plot

def bench_file(run, bench, name, file_name):
    return os.path.join(run, "spec", bench, name, file_name)


def report(plot, paths):
    print(f"plots: {plot} reads")
    for path in paths:
        print(f"  {path}")


def load_accuracy(run):
    corners = {corner: read_accuracy(bench_file(run, "accuracy", corner, "command.log")) for corner in CORNERS}
    names = sample_runs(os.path.join(run, "spec", "accuracy"), "tt", SAMPLES)
    samples = [read_accuracy(bench_file(run, "accuracy", name, "command.log")) for name in names]
    report("trimmed_error.png", [bench_file(run, "accuracy", name, "command.log") for name in CORNERS + names])
    return {"corners": corners, "samples": samples, "sample_names": names}


def load_linearity(run):
    curves = {}
    for corner in CORNERS:
        # Only tt is required, slow and fast are drawn when the run has them.
        if corner != "tt" and not os.path.isdir(os.path.join(run, "spec", "linearity", corner)):
            print(f"plots: inl.png has no linearity run at {corner}")
            continue
        curves[corner] = read_inl(bench_file(run, "linearity", corner, "inl.txt"))
    report("inl.png", [bench_file(run, "linearity", corner, "inl.txt") for corner in curves])
    return curves


def load_noise(run):
    path = bench_file(run, "noise", "tt_temp_27", "command.log")
    figures = read_noise(path)
    report("noise.png", [path])
    return figures


def load_startup(run):
    table_path = bench_file(run, "whole", "tt", "whole.txt")
    header_path = bench_file(run, "whole", "tt", "header.spice")
    table = read_table(table_path, WHOLE_COLUMNS)
    vdd = read_supply(header_path)

    # find the first VALID after the release, where the logic's outputs start to mean something
    valid = first_rise(table["time"], table["v(valid)"], vdd / 2, RELEASE_US * 1e-6)
    if valid is None:
        raise InputError(f"{table_path}: v(valid) never rises after RST_N is released at {RELEASE_US:g} us")
    report("startup.png", [table_path, header_path])
    return {"table": table, "vdd": vdd, "valid_us": valid * 1e6}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return matplotlib.pyplot


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def draw_trimmed_error(plt, data, path):
    figure, axes = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI))
    for number, points in enumerate(data["samples"]):
        label = f"tt, {len(data['samples'])} mismatch samples" if number == 0 else None
        axes.plot(*zip(*points), color="0.7", linewidth=0.6, label=label)
    for corner, points in data["corners"].items():
        axes.plot(*zip(*points), marker="o", markersize=3, linewidth=1.2, label=corner)
    for limit in (ERROR_LIMIT_C, -ERROR_LIMIT_C):
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    axes.plot([], [], color="red", linestyle="--", linewidth=1, label=f"limit +-{ERROR_LIMIT_C:g} C")
    axes.set_ylim(-1.2 * ERROR_LIMIT_C, 1.2 * ERROR_LIMIT_C)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("reading - temperature (C)")
    axes.set_title("Error after the one-point trim at 27 C")
    axes.legend(loc="lower left", fontsize=7)
    save(plt, figure, path)


def draw_inl(plt, curves, path):
    figure, axes = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI))
    for corner, points in curves.items():
        axes.plot(*zip(*points), linewidth=1, label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_title("Integral nonlinearity after calibration")
    axes.legend(loc="best", fontsize=7)
    save(plt, figure, path)


def draw_noise(plt, figures, path):
    figure, axes = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI))
    labels = [label for _, label in NOISE_PARTS]
    values = [figures[name] for name, _ in NOISE_PARTS]
    colors = ["tab:blue"] * (len(values) - 1) + ["tab:gray"]
    bars = axes.bar(labels, values, color=colors)
    axes.bar_label(bars, fmt="%.2f", fontsize=7)

    # convert the limit at the run's own C per LSB
    limit_lsb = NOISE_LIMIT_C / figures["c_per_lsb"]
    axes.axhline(limit_lsb, color="red", linestyle="--", linewidth=1,
                 label=f"limit {NOISE_LIMIT_C:g} C = {limit_lsb:.2f} LSB at {figures['c_per_lsb']:g} C per LSB")
    axes.set_ylabel("rms per conversion (LSB)")
    axes.set_title(f"Noise per conversion at 27 C, tt: {figures['rms_c']:.3f} C rms")
    axes.legend(loc="upper left", fontsize=7)
    save(plt, figure, path)


def draw_startup(plt, data, path):
    table = data["table"]
    times = [time * 1e6 for time in table["time"]]
    figure, (current_axes, logic_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH / DPI, HEIGHT / DPI),
                                                      gridspec_kw={"height_ratios": [3, 2]})
    current_axes.plot(times, [-value * 1e6 for value in table["i(vdd)"]], linewidth=0.5, color="tab:blue")
    current_axes.set_ylabel("supply current (uA)")
    current_axes.set_title("Power-up at tt")
    logic_axes.plot(times, table["v(valid)"], linewidth=1, label="VALID")
    logic_axes.plot(times, table["v(ready)"], linewidth=1, linestyle="--", label="READY")
    logic_axes.set_ylabel("output (V)")
    logic_axes.set_xlabel("time (us)")

    # mark the reset release and the first VALID on both panels
    for axes in (current_axes, logic_axes):
        axes.axvline(RELEASE_US, color="0.4", linestyle=":", linewidth=1)
        axes.axvline(data["valid_us"], color="red", linestyle=":", linewidth=1)
    logic_axes.plot([], [], color="0.4", linestyle=":", label=f"RST_N released, {RELEASE_US:g} us")
    logic_axes.plot([], [], color="red", linestyle=":", label=f"first VALID, {data['valid_us']:.2f} us")
    logic_axes.legend(loc="upper left", fontsize=7)
    save(plt, figure, path)


# Caption data

def shown(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def write_sources(path, run, accuracy, curves, noise, startup):
    names = accuracy["sample_names"]
    lines = [
        "Generated by scripts/plots.py (make plots), do not edit.",
        f"run folder: {shown(run)}",
        f"trimmed_error.png: accuracy at {', '.join(accuracy['corners'])}, grey lines {names[0]} to {names[-1]}",
        f"inl.png: linearity at {', '.join(curves)}",
        f"noise.png: noise at tt_temp_27, {noise['c_per_lsb']:g} C per LSB at code {noise['lsb_code']}",
        f"startup.png: whole at tt, {startup['vdd']:g} V, first VALID at {startup['valid_us']:.2f} us",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"plots: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help="signoff output folder")
    parser.add_argument("--out", default=DEFAULT_OUT, help="folder for the PNGs and sources.txt")
    arguments = parser.parse_args()
    run, out = arguments.run, arguments.out

    try:
        # read every input before drawing, so a bad run leaves no plots behind
        if not os.path.isdir(os.path.join(run, "spec")):
            raise InputError(f"{os.path.join(run, 'spec')}: missing, not a signoff output folder")
        print(f"plots: reading {run}")
        accuracy = load_accuracy(run)
        curves = load_linearity(run)
        noise = load_noise(run)
        startup = load_startup(run)

        # draw the run's figures into build first
        # A render that fails late must not leave a mix of old and new plots in the output folder.
        stage = os.path.join(WORK, "png")
        os.makedirs(stage, exist_ok=True)
        plt = pyplot()
        draw_trimmed_error(plt, accuracy, os.path.join(stage, "trimmed_error.png"))
        draw_inl(plt, curves, os.path.join(stage, "inl.png"))
        draw_noise(plt, noise, os.path.join(stage, "noise.png"))
        draw_startup(plt, startup, os.path.join(stage, "startup.png"))

        # move the set into place with its captions
        os.makedirs(out, exist_ok=True)
        for name in PLOTS:
            shutil.move(os.path.join(stage, name), os.path.join(out, name))
        print(f"plots: moved {len(PLOTS)} plots into {out}")
        write_sources(os.path.join(out, "sources.txt"), run, accuracy, curves, noise, startup)
    except InputError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
