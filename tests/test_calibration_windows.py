"""calibration_windows.py tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import calibration_windows  # noqa: E402
import measure  # noqa: E402

# calibration A, calibration B and the first temperature conversion of a whole run at tt, as the
# comparators decided them (the first digit of A sits on the low level and is forced to 1)
TT = ([int(d) for d in "0211112222100"], [int(d) for d in "2011111011000"], [int(d) for d in "1211221121012"])


def test_decode_matches_the_rsd_value():
    for stream in TT:
        v0, _ = calibration_windows.decode(stream)
        assert v0 == pytest.approx(measure.rsd_value(stream) * 8192)


def test_code_of_a_known_run():
    assert calibration_windows.code(*TT) == 781
    assert calibration_windows.code(*TT, trim=-5) == 776


def test_first_digits_are_forced():
    raw = calibration_windows.calibration_figures(TT[0], TT[1])
    assert raw == calibration_windows.calibration_figures([1] + TT[0][1:], [2] + TT[1][1:])
    assert raw["cal_a_lsb"] == pytest.approx(5.125)
    other = calibration_windows.calibration_figures([2] + TT[0][1:], [0] + TT[1][1:])
    assert other == raw


def test_good_pair_is_accepted():
    windows = calibration_windows.rtl_windows()
    assert calibration_windows.check(TT[0], TT[1], windows) == []


def test_broken_streams_are_rejected_in_either_place():
    windows = calibration_windows.rtl_windows()
    for broken in ("2202020202020", "1211120202020", "1212222222222"):
        digits = [int(d) for d in broken]
        assert calibration_windows.check(digits, TT[1], windows)
        assert calibration_windows.check(TT[0], digits, windows)


def test_raw_run_at_a_fixed_point_is_not_a_tail_fault():
    windows = calibration_windows.rtl_windows()
    reasons = calibration_windows.check([int(d) for d in "1221110122222"],
                                        [int(d) for d in "2021111221012"], windows)
    assert not any(reason.startswith("tail") for reason in reasons)


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("whole: running whole.sp\nwhole: conversion 0 digits 12x\n")
    streams, codes = calibration_windows.streams_in_log(str(path))
    assert streams == {} and codes == []
    with pytest.raises(SystemExit):
        calibration_windows.write_cases([str(path)])


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        calibration_windows.streams_in_log(str(tmp_path / "none.log"))
