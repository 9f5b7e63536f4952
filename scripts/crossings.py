#!/usr/bin/env python3
"""Crossing runs of the block benches"""

import concurrent.futures
import json
import os
import re
import subprocess
import sys

import run_config

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "crossings")
TABLE = os.path.join(ROOT, "doc", "crossings.rst")
RESULTS = os.path.join(WORK, "results.json")
JOBS = 4

# The shortest bench of each block, and the figures that decide whether it still works there
BENCHES = [
    ("loops", "front end", ["ptat_pm_deg", "ctat_pm_deg"]),
    ("mirror_dc", "mirror array", ["iref_ua"]),
    ("copier_loop", "copier", ["pm_deg"]),
    ("decision", "replica and comparators", ["decision_errors"]),
    ("comparator", "comparator", ["offset_na"]),
]

# Crossings that the supply and temperature ranges allow, and passives against transistors
CORNERS = [
    ("ss_cold_low", "ss", 1.62, -40, None),
    ("ff_hot_low", "ff", 1.62, 125, None),
    ("ss_hot_low", "ss", 1.62, 125, None),
    ("ff_cold_high", "ff", 1.98, -40, None),
    ("ff_hot_high_passives_high", "ff", 1.98, 125, "high"),
    ("ss_cold_low_passives_low", "ss", 1.62, -40, "low"),
]


def config_path(corner):
    return os.path.join(WORK, f"crossings_{corner}.toml")


# Concurrent runs of one configuration share its run folder, so each crossing has its own.
def write_config(corner):
    condition = next(entry for entry in CORNERS if entry[0] == corner)
    benches = {bench: [f'deck = "benches/{bench}.sp"'] for bench, _, _ in BENCHES}
    run_config.write(config_path(corner), f"crossings_{corner}", "crossing runs of the block benches only",
                     condition, benches)


def simulate(bench, corner):
    command = ["signoff", "sim", os.path.relpath(config_path(corner), ROOT), bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", output, re.MULTILINE)
    figures = {}
    if match:
        # Ranges over several runs (a..b) are left out, only single values are kept.
        for item in match.group(1).split(", "):
            key, _, value = item.partition("=")
            try:
                figures[key.strip()] = float(value)
            except ValueError:
                continue
    if result.returncode != 0 or not match:
        figures["failed"] = True
    print(f"crossings: {bench} at {corner}: {figures}", flush=True)
    return bench, corner, figures


def cell(figures, wanted):
    if figures.get("failed"):
        return "failed"
    values = []
    for name in wanted:
        if name not in figures:
            return f"no {name}"
        values.append(f"{name} {figures[name]:.4g}")
    return ", ".join(values)


def write_table(results):
    header = ["Bench (block)"] + [name for name, *_ in CORNERS]
    rows = []
    for bench, block, wanted in BENCHES:
        rows.append([f"{bench} ({block})"] + [cell(results[(bench, name)], wanted) for name, *_ in CORNERS])
    corners = "\n".join(f"   * - {name}\n     - {process}, {temp} C, {vdd} V"
                        f"{', res and cap ' + passives if passives else ''}"
                        for name, process, vdd, temp, passives in CORNERS)
    table = "\n".join("   * - " + "\n     - ".join(row) for row in rows)
    columns = " ".join(["16"] + ["14"] * len(CORNERS))
    text = f"""Crossing runs
=============

Each block's shortest bench was run at the crossings of process, supply and
temperature that the operating ranges allow, and with the passives set against the transistors.
``make crossings`` (scripts/crossings.py) made this page, and ``python3 scripts/crossings.py BENCH``
reruns one bench and keeps the others' last results; the figures are printed as the benches
print them, and a cell reads "failed" where the run failed. The pair, the mirror array and the copiers
are simulated from their extracted layouts (capacitance only), the other blocks from their schematics.
The whole circuit at the crossings of 1.62 V is ``make crossings-whole``, whose codes the README gives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Condition
{corners}

.. list-table::
   :header-rows: 1
   :widths: {columns}

   * - {header[0]}
{chr(10).join('     - ' + name for name in header[1:])}
{table}
"""
    with open(TABLE, "w") as handle:
        handle.write(text)


def main(only):
    for name, *_ in CORNERS:
        write_config(name)

    # Rerun only the named benches, keeping the last results of the others
    results = {}
    if only:
        with open(RESULTS) as handle:
            results = {tuple(key.split("@")): figures for key, figures in json.load(handle).items()}
    jobs = [(bench, name) for name, *_ in CORNERS for bench, _, _ in BENCHES if not only or bench in only]
    print(f"crossings: {len(jobs)} runs, {JOBS} at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        for bench, corner, figures in pool.map(lambda job: simulate(*job), jobs):
            results[(bench, corner)] = figures
    with open(RESULTS, "w") as handle:
        json.dump({f"{bench}@{corner}": figures for (bench, corner), figures in results.items()}, handle, indent=1)
    write_table(results)
    failed = [key for key, figures in results.items() if figures.get("failed")]
    print(f"crossings: wrote {os.path.relpath(TABLE, ROOT)}, {len(failed)} failed runs", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
