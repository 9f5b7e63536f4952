"""starts.py tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import starts  # noqa: E402


def lines_of(text):
    return [line.split() for line in text.splitlines() if line.startswith("S")]


def test_low_start_holds_gates_at_ground_and_latches_low():
    switches = lines_of(starts.forcing("low"))
    gates = [line for line in switches if line[1].endswith(".g")]
    assert [line[1] for line in gates] == [f"xtop.xloop.{c}.g" for c in ("xa1", "xa2", "xb1", "xb2")]
    assert all(line[2] == "0" for line in gates)
    latches = {line[1]: line[2] for line in switches if not line[1].endswith(".g")}
    assert latches == {"dlo": "0", "xtop.xcmplo.qb": "vdd", "dhi": "0", "xtop.xcmphi.qb": "vdd"}


def test_high_start_is_the_mirror_of_the_low_one():
    switches = lines_of(starts.forcing("high"))
    assert all(line[2] == "vdd" for line in switches if line[1].endswith(".g"))
    latches = {line[1]: line[2] for line in switches if not line[1].endswith(".g")}
    assert latches["dlo"] == "vdd" and latches["xtop.xcmphi.qb"] == "0"


def test_switches_let_go_at_the_reset_release():
    text = starts.forcing("low")
    assert f"{starts.whole.RELEASE} {{vdd}} {starts.whole.RELEASE + 2e-9} 0" in text
    assert all(line[3:5] == ["force", "0"] for line in lines_of(text))


def test_unknown_start_forces_nothing():
    assert starts.forcing("unknown") == ""


def test_unnamed_start_fails():
    with pytest.raises(KeyError):
        starts.forcing("sideways")
