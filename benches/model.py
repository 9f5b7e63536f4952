"""converter model runs for the command benches"""

import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

ROOT = os.getcwd()
BENCHES = os.path.join(ROOT, "benches")
LOGIC = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
MODEL_SOURCES = [os.path.join(ROOT, "model", "ft_model.sv"), *LOGIC, os.path.join(ROOT, "tests", "rtl", "ft_model_run.sv")]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

# Calibration input noise, a frozen error of each power-up. The noise bench gives 0.395 LSB rms of
# the code at 27 C at tt (cal_noise_lsb in the CI run of 3a43822). One LSB of code is Iref / 2048 of
# each of the two samples, so that is the rms of the sampled calibration current in Iref / 2048.
CAL_NOISE_LSB = 0.40

ERROR_POINTS = 9


def environment(label, folder=""):
    """The run's settings, with the model's decks in folder under the run folder."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{label}: not run by signoff, missing {' '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    env["SIGNOFF_DIR"] = os.path.join(env["SIGNOFF_DIR"], folder)
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED") or "1"
    env["label"] = label
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return env


def fail(env, message):
    sys.exit(f"{env['label']}: {message}")


def run_ngspice(env, deck_name, text):
    workdir = env["SIGNOFF_DIR"]
    path = os.path.join(workdir, deck_name)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"{env['label']}: running {deck_name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^Error|fatal", log, re.MULTILINE | re.IGNORECASE):
        fail(env, f"{deck_name} failed, see {path}.log")
    return log


def includes(env, parents=("ft_frontend",)):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {os.path.join(ROOT, 'spice', parent + '.spice')}" for parent in parents]
    return "\n".join(lines)


def block_deck(env, bench):
    """A block bench's own deck with the run's models and netlists."""
    with open(os.path.join(BENCHES, bench + ".sp")) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+spice/(\S+)$", line.strip())
        if match:
            body.append(f".include {os.path.join(ROOT, 'spice', match.group(1))}")
        else:
            body.append(line)
    return "\n".join([lines[0], includes(env, parents=()), *body]) + "\n"


def figure(env, log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
    if not match:
        fail(env, f"no '{name}' in the log")
    return float(match.group(1))


# front end and mirror array at DC
MIRROR_LOADS = """VIA ia 0 0.8
VIB ib 0 0.8
VI0 i0 0 0.8
VINP iinp 0 0.8
VINN iinn 0 0.8
VCAL ical 0 0.8
VOFF ioff 0 0.8
VLL lvllo 0 0.9
VLH lvlhi 0 0.9
"""

CURRENT_NAMES = ("iinp", "iinn", "ia", "ib", "i0", "ical", "ioff")

# output currents after an operating point, sourced currents positive
CURRENT_LETS = """let ia = i(via)
let ib = i(vib)
let i0 = i(vi0)
let iinp = i(vinp)
let iinn = -i(vinn)
let ical = i(vcal)
let ioff = -i(voff)
"""


def frontend_deck(env, points):
    """Currents of the front end and mirror array at each (temperature, supply) point.

    The outputs are held at the copiers' bus voltage. A sourced current reads positive."""
    steps = []
    for k, (temp, vdd) in enumerate(points):
        steps.append(f"""alter VDD dc={vdd}
dc temp {temp} {temp} 1
{CURRENT_LETS}echo "point {k} temp {temp} vdd {vdd} iinp $&iinp iinn $&iinn ia $&ia ib $&ib i0 $&i0 ical $&ical ioff $&ioff"
""")
    return f"""front end and mirror array at DC
{includes(env)}
VDD vdd 0 {{vdd}}
XFE ip ic vdd 0 ft_frontend
XMIR ip ic ia ib i0 iinp iinn ical ioff lvllo lvlhi vbn vnc vdd 0 ft_mirror
{MIRROR_LOADS}
.control
set num_threads=1
{''.join(steps)}
.endc
.end
"""


def frontend_currents(env, points):
    log = run_ngspice(env, "frontend.sp", frontend_deck(env, points))
    found = {}
    pattern = r"^point (\d+) temp \S+ vdd \S+ " + " ".join(rf"{name} (\S+)" for name in CURRENT_NAMES)
    for match in re.finditer(pattern, log, re.MULTILINE):
        found[int(match.group(1))] = {name: float(value) for name, value in zip(CURRENT_NAMES, match.groups()[1:])}
    if sorted(found) != list(range(len(points))):
        fail(env, f"the front-end deck printed {len(found)} of {len(points)} points")
    return [found[k] for k in range(len(points))]


# converter parameters from the block benches at this corner
def copier_curve(env):
    """Copier error e against the received bus current x, from the copier error bench."""
    log = run_ngspice(env, "copier_error.sp", block_deck(env, "copier_error"))
    iref = figure(env, log, "iref_ua") * 1e-6
    points = re.findall(r"^point (\d+): held (\S+) uA, error (\S+) nA", log, re.MULTILINE)
    if len(points) != ERROR_POINTS:
        fail(env, f"the copier error bench printed {len(points)} of {ERROR_POINTS} points")
    curve = sorted((iref - float(held) * 1e-6, float(error) * 1e-9) for _, held, error, in points)
    return curve, figure(env, log, "copier_curve_dev_lsb")


def decision_levels(env):
    """Level offsets in terms of the residue S, comparator, receiver and replica together."""
    log = run_ngspice(env, "decision.sp", block_deck(env, "decision"))
    return figure(env, log, "level_offset_lo_na") * 1e-9, figure(env, log, "level_offset_hi_na") * 1e-9


def converter(env):
    """Everything the model needs besides the front-end currents."""
    curve, deviation = copier_curve(env)
    offset_lo, offset_hi = decision_levels(env)
    print(f"{env['label']}: copier curve deviation {deviation:.3f} LSB, "
          f"level offsets {offset_lo * 1e9:.1f} and {offset_hi * 1e9:.1f} nA", flush=True)
    return {"curve": curve, "offset_lo": offset_lo, "offset_hi": offset_hi}


def write_params(env, name, currents, parts, noise=True):
    """Model parameter file for one front end and the corner's converter."""
    iref = currents["ia"] + currents["ib"]
    lines = [f"# model parameters written by benches/model.py in {env['SIGNOFF_DIR']}"]
    lines += [f"{key} {currents[key]:.9e}" for key in CURRENT_NAMES]
    # The decision bench measures each level against S, with the replica at its nominal ratio.
    lines += [f"level_lo {iref / 4 + parts['offset_lo']:.9e}",
              f"level_hi {3 * iref / 4 + parts['offset_hi']:.9e}",
              "replica_ratio 2.0",
              "replica_kick 0.0",
              "settle 0.0",
              f"cal_noise {CAL_NOISE_LSB * iref / 2048 if noise else 0.0:.9e}",
              f"error_points {len(parts['curve'])}"]
    lines += [f"error_x_{k} {x:.9e}" for k, (x, _) in enumerate(parts["curve"])]
    lines += [f"error_e_{k} {e:.9e}" for k, (_, e) in enumerate(parts["curve"])]
    path = os.path.join(env["SIGNOFF_DIR"], name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# model runs in Icarus
def compile_model(env):
    image = os.path.join(env["SIGNOFF_DIR"], "model_run.vvp")
    command = ["iverilog", "-g2012", "-o", image, "-s", "ft_model_run", *MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail(env, f"iverilog failed: {result.stdout}{result.stderr}")
    return image


def case_line(case):
    """One line of a cases file: name, each set of currents, trim."""
    name, *sets, trim = case
    values = " ".join(f"{currents[key]:.9e}" for currents in sets for key in CURRENT_NAMES)
    return f"{name} {values} {trim}\n"


def run_model(env, image, params, cases, extra=(), log_name="model.log"):
    """Convert each case with the RTL and the model; returns {name: [codes]}, {name: predicted}.

    A case is (name, currents, trim), or (name, power-up currents, read currents, trim) for a reading
    taken with the calibration of a power-up on other currents."""
    moved = {len(case) for case in cases} == {4}
    if not moved and {len(case) for case in cases} != {3}:
        fail(env, "the model's cases mix plain and moved readings")
    cases_path = os.path.join(env["SIGNOFF_DIR"], log_name.replace(".log", ".cases"))
    with open(cases_path, "w") as handle:
        handle.writelines(case_line(case) for case in cases)
    seed = int(env["SIGNOFF_SEED"])
    command = ["vvp", "-n", image, f"+model_params={params}", f"+cases={cases_path}", f"+model_seed={seed}", *extra]
    if moved:
        command.append("+moved")
    print(f"{env['label']}: running the model on {len(cases)} cases", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=env["SIGNOFF_DIR"])
    log = result.stdout + result.stderr
    with open(os.path.join(env["SIGNOFF_DIR"], log_name), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", log):
        fail(env, f"the model run failed, see {log_name}")
    try:
        codes, predicted = parse_cases(log, [case[0] for case in cases])
    except measure.MeasureError as error:
        fail(env, f"{error}, see {log_name}")
    return codes, predicted


def parse_cases(log, names):
    """Codes and predictions of a case run; every case must give a code with READY high."""
    codes, predicted, ready = {}, {}, {}
    for match in re.finditer(r"^case (\S+) code (\d+) predicted (\S+) ready (\d)", log, re.MULTILINE):
        codes.setdefault(match.group(1), []).append(int(match.group(2)))
        predicted[match.group(1)] = float(match.group(3))
        ready[match.group(1)] = match.group(4) == "1"
    missing = [name for name in names if name not in codes]
    if missing:
        raise measure.MeasureError(f"the model gave no code for {' '.join(missing)}")
    not_ready = [name for name in names if not ready[name]]
    if not_ready:
        raise measure.MeasureError(f"READY low after the calibration for {' '.join(not_ready)}")
    return codes, predicted


def parse_ramp(log, count):
    """(iinp, code) of each conversion of a ramp run."""
    samples = [(float(i), int(c)) for i, c in re.findall(r"^ramp \d+ iinp (\S+) code (\d+)", log, re.MULTILINE)]
    if len(samples) != count:
        raise measure.MeasureError(f"the ramp printed {len(samples)} of {count} conversions")
    return samples


def run_ramp(env, image, params, currents, start, stop, count):
    """Power up on currents, then step iinp from start to stop once a conversion."""
    cases_path = os.path.join(env["SIGNOFF_DIR"], "ramp.cases")
    with open(cases_path, "w") as handle:
        handle.write("ramp " + " ".join(f"{currents[key]:.9e}" for key in CURRENT_NAMES) + " 0\n")
    command = ["vvp", "-n", image, f"+model_params={params}", f"+cases={cases_path}",
               f"+model_seed={int(env['SIGNOFF_SEED'])}", f"+ramp={start:.9e},{stop:.9e},{count}"]
    print(f"{env['label']}: running the model on a ramp of {count} conversions", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=env["SIGNOFF_DIR"])
    log = result.stdout + result.stderr
    with open(os.path.join(env["SIGNOFF_DIR"], "ramp.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", log):
        fail(env, "the model's ramp failed, see ramp.log")
    try:
        return parse_ramp(log, count)
    except measure.MeasureError as error:
        fail(env, f"{error}, see ramp.log")


def trim_at(code, transfer, temp=27.0):
    """Signed trim that brings a code to the nominal transfer's code at temp."""
    low, high = 0.0, 2047.0
    for _ in range(60):
        middle = (low + high) / 2
        if measure.temperature(middle, transfer) < temp:
            low = middle
        else:
            high = middle
    trim = round((low + high) / 2 - code)
    return max(-128, min(127, trim))


def load_transfer():
    return measure.load_transfer(os.path.join(BENCHES, "transfer.json"))
