"""tests of the model benches' measurements"""

import bisect
import math
import os
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linearity  # noqa: E402
import model  # noqa: E402

MeasureError = model.measure.MeasureError
TYPICAL_PARAMS = Path(__file__).resolve().parent / "cases" / "model_typical.params"


# ramps with a known transfer
def ramp(bow=0.0, periods=4, step=0.125, top=2047.0):
    """(input, code) of a quantizer whose transition k lies at k + bow sin(2 pi periods k / 2048)."""
    levels = [k + bow * math.sin(2 * math.pi * periods * k / 2048) for k in range(1, 2048)]
    count = int((top + 6) / step)
    return [(x, bisect.bisect_right(levels, x)) for x in (-3.0 + n * step for n in range(count))]


def test_inl_of_an_ideal_ramp_is_below_the_step():
    result = linearity.measure_inl(ramp())
    assert max(abs(value) for _, value in result["inl"]) <= 0.07
    assert result["slope"] == pytest.approx(1.0, abs=1e-4)
    assert result["missing"] == [] and result["falls"] == 0


def test_inl_finds_a_known_bow_and_its_sign():
    result = linearity.measure_inl(ramp(bow=0.5))
    codes = [code for code, _ in result["inl"]]
    levels = [code + 0.5 * math.sin(2 * math.pi * 4 * code / 2048) for code in codes]
    slope, intercept = statistics.linear_regression(codes, levels)
    expected = {code: (level - slope * code - intercept) / slope for code, level in zip(codes, levels)}
    assert max(abs(value) for value in expected.values()) > 0.5
    for code, value in result["inl"]:
        assert value == pytest.approx(expected[code], abs=0.07)


def test_inl_counts_a_missing_code_and_a_fall():
    samples = [(x, c + 1 if c >= 1000 else c) for x, c in ramp(top=1900)]
    samples.insert(500, (samples[500][0], samples[499][1] - 1))
    result = linearity.measure_inl(samples)
    assert result["missing"] == [1000]
    assert result["falls"] == 1


def test_inl_fails_on_a_short_ramp():
    with pytest.raises(MeasureError):
        linearity.measure_inl(ramp(top=600))
    with pytest.raises(MeasureError):
        linearity.measure_inl([(0.0, 5)])


# model run logs
def test_parse_cases_reads_codes_in_order():
    log = ("case t0 code 219 predicted 218.20 ready 1\n"
           "case t1 code 1635 predicted 1634.35 ready 1\n"
           "case t1 code 1634 predicted 1634.35 ready 1\n")
    codes, predicted = model.parse_cases(log, ["t0", "t1"])
    assert codes == {"t0": [219], "t1": [1635, 1634]}
    assert predicted["t1"] == pytest.approx(1634.35)


def test_parse_cases_fails_on_a_missing_case_or_ready_low():
    with pytest.raises(MeasureError):
        model.parse_cases("case t0 code 219 predicted 218.20 ready 1\n", ["t0", "t1"])
    with pytest.raises(MeasureError):
        model.parse_cases("case t0 code 219 predicted 218.20 ready 0\n", ["t0"])
    with pytest.raises(MeasureError):
        model.parse_cases("case t0 code x predicted 218.20 ready 1\n", ["t0"])


def test_parse_ramp_needs_every_conversion():
    log = "ramp 0 iinp 4.8e-06 code 0 predicted 0.00\nramp 1 iinp 4.9e-06 code 9 predicted 8.00\n"
    assert model.parse_ramp(log, 2) == [(4.8e-06, 0), (4.9e-06, 9)]
    with pytest.raises(MeasureError):
        model.parse_ramp(log, 3)


# one-point trim
def transfer():
    return {"coefficients": [-100.0, 200.0], "code_min": 0, "code_max": 2047}


def test_trim_moves_the_code_onto_the_transfer():
    # T = -100 + 200 code / 2048 reads 27 C at code 1300.48
    assert model.trim_at(1290, transfer()) == 10
    assert model.trim_at(1310, transfer()) == -10


def test_trim_is_clamped_to_the_pins():
    assert model.trim_at(1000, transfer()) == 127
    assert model.trim_at(1600, transfer()) == -128


# readings with the calibration of another power-up
def run_moved_cases(tmp_path, lines):
    image = tmp_path / "model_run.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "ft_model_run", *model.MODEL_SOURCES],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    cases = tmp_path / "moved.cases"
    cases.write_text("".join(lines))
    print(f"running {len(lines)} moved cases", flush=True)
    return subprocess.run(["vvp", "-n", str(image), f"+model_params={TYPICAL_PARAMS}", f"+cases={cases}",
                           "+model_seed=1", "+moved"], capture_output=True, text=True, cwd=tmp_path)


def typical_currents():
    values = {}
    for line in TYPICAL_PARAMS.read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2 and fields[0] in model.CURRENT_NAMES:
            values[fields[0]] = float(fields[1])
    return values


def test_moved_reading_follows_the_offset_change(tmp_path):
    # IOFF raised by 4 Iref / 1024 after calibration lowers the code by 8, twice its own share of S.
    power_up = typical_currents()
    step = 4 * (power_up["ia"] + power_up["ib"]) / 1024
    higher = dict(power_up, ioff=power_up["ioff"] + step)
    lower = dict(power_up, ioff=power_up["ioff"] - step)
    lines = [model.case_line(("same", power_up, power_up, 0)),
             model.case_line(("up", power_up, higher, 0)),
             model.case_line(("down", power_up, lower, 0))]
    result = run_moved_cases(tmp_path, lines)
    assert result.returncode == 0, result.stdout[-2000:]
    codes, _ = model.parse_cases(result.stdout, ["same", "up", "down"])
    assert codes["up"][0] - codes["same"][0] == pytest.approx(-8, abs=1)
    assert codes["down"][0] - codes["same"][0] == pytest.approx(8, abs=1)


def test_moved_reading_fails_on_a_short_line(tmp_path):
    power_up = typical_currents()
    result = run_moved_cases(tmp_path, [model.case_line(("plain", power_up, 0))])
    assert result.returncode != 0 or "FATAL" in result.stdout
    assert "seven read currents" in result.stdout + result.stderr
