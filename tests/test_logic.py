# Logic tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "logic"
FAULTS = ROOT / "tests" / "faults"
COSIM_WRAPPER = ROOT / "benches" / "ft_logic_cosim.sv"
STREAM_CASES = ROOT / "tests" / "cases" / "calibration_streams.txt"
MUTANTS = ["logic_swapped_digit_sign", "logic_weight_factor_two"]


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def run(command, **options):
    print("$", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, **options)
    print(result.stdout)
    return result


def rtl_sources(folder):
    return sorted(str(path) for path in folder.glob("*.sv"))


def simulate(rtl_folder, top, bench, work, *plusargs):
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    built = run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                 *rtl_sources(rtl_folder), str(ROOT / "tests" / "rtl" / bench)])
    assert built.returncode == 0, built.stderr
    return run(["vvp", "-n", str(image), *plusargs], cwd=work)


def stream_case_count():
    lines = STREAM_CASES.read_text().splitlines()
    return sum(1 for line in lines if line.strip() and not line.startswith("#"))


def test_logic_bench():
    result = simulate(RTL, "ft_logic_tb", "ft_logic_tb.sv", BUILD, f"+cases={STREAM_CASES}")
    found = figures(result.stdout)
    assert result.returncode == 0
    assert found["failures"] == 0
    assert found["checked"] >= 500
    assert found["first_valid_us"] == 57.0

    # every stream case ran, none rejected a good calibration or kept a broken one
    assert found["stream_cases"] == stream_case_count()
    assert found["stream_case_failures"] == 0
    assert found["good_rejected"] == 0
    assert found["broken_accepted"] == 0
    assert found["repeats_checked"] > 0
    assert found["codes_with_ready_low"] > 0


def test_reset():
    result = simulate(RTL, "reset_tb", "reset_tb.sv", BUILD)
    found = figures(result.stdout)
    assert result.returncode == 0
    assert found["unknowns"] == 0
    assert found["samples"] > 400


@pytest.mark.parametrize("mutant", MUTANTS)
def test_mutant_fails_bench(mutant, tmp_path):
    patch = FAULTS / f"{mutant}.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")

    # Apply the planted bug to a copy of the RTL
    shutil.copytree(RTL, tmp_path / "rtl")
    with patch.open() as stream:
        applied = run(["patch", "-p1", "--batch", "-d", str(tmp_path)], stdin=stream)
    assert applied.returncode == 0, applied.stderr

    result = simulate(tmp_path / "rtl", "ft_logic_tb", "ft_logic_tb.sv", tmp_path / "work",
                      f"+cases={STREAM_CASES}")
    found = figures(result.stdout)
    assert result.returncode != 0
    assert found.get("failures", 0) > 0


def test_synthesis():
    for path in RTL.glob("*.sv"):
        assert not re.search(r"^\s*initial\b", path.read_text(), re.M), f"initial block in {path.name}"

    script = ("read_slang --top ft_logic " + " ".join(sorted(str(p) for p in RTL.glob("*.sv")))
              + "; synth -top ft_logic; check -assert"
              + "; select -assert-none t:$_DLATCH* t:$_SR_* t:$dlatch* t:$adlatch* t:$sr"
              + "; select -assert-min 100 t:$_DFF*; stat")
    result = run(["yosys", "-q", "-p", script])
    assert result.returncode == 0, result.stderr[-2000:]


def test_cosim_wrapper_posts_every_output():
    # Unknown until 1 ns, then the idle switches of the reset, so that d_cosim posts every bit.
    work = BUILD / "cosim_post"
    work.mkdir(parents=True, exist_ok=True)
    image = work / "cosim_post_tb.vvp"
    built = run(["iverilog", "-g2012", "-s", "cosim_post_tb", "-o", str(image),
                 *rtl_sources(RTL), str(COSIM_WRAPPER),
                 str(ROOT / "tests" / "rtl" / "cosim_post_tb.sv")])
    assert built.returncode == 0, built.stderr
    result = run(["vvp", "-n", str(image)], cwd=work)
    assert result.returncode == 0
    assert figures(result.stdout)["failures"] == 0


def test_cosim_smoke():
    BUILD.mkdir(parents=True, exist_ok=True)
    built = run(["iverilog", "-g2012", "-s", "ft_logic_cosim",
                 "-o", str(BUILD / "ft_logic_cosim.vvp"), *rtl_sources(RTL), str(COSIM_WRAPPER)])
    assert built.returncode == 0, built.stderr

    result = run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], cwd=ROOT, timeout=300)
    found = figures(result.stdout)
    assert result.returncode == 0, result.stderr[-2000:]
    assert found["valid_pulses"] == 2
    assert found["ready"] == 1
