"""plots.py parser tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plots  # noqa: E402

NOISE_LOG = """noise: running noise_frontend.sp
noise: 0.1176 C per LSB at code 781
input_lsb = 1.3043
cal_noise_lsb = 0.3953
frontend_lsb = 2.2712
copier_lsb = 1.0929
quant_lsb = 0.2887
rms_lsb = 2.5369
rms_c = 0.2984
"""


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def test_parsers_leave_matplotlib_alone():
    assert "matplotlib" not in sys.modules


def test_accuracy_pairs_temperatures_and_readings(tmp_path):
    path = write(tmp_path, "command.log", "accuracy: trim -1 LSB\ntemp_1 = 27\ncode_1 = 780\nreading_1 = 26.840\n"
                                          "temp_0 = -40\nreading_0 = -40.019\nerror_c = 0.177\n")
    assert plots.read_accuracy(path) == [(-40.0, pytest.approx(-0.019)), (27.0, pytest.approx(-0.16))]


def test_accuracy_without_readings_names_the_file(tmp_path):
    path = write(tmp_path, "command.log", "temp_0 = -40\ncode_0 = 219.199\nratio_0 = 0.107335\n")
    with pytest.raises(plots.InputError, match="command.log: temp_0 has no reading_0"):
        plots.read_accuracy(path)


def test_missing_file_is_named(tmp_path):
    with pytest.raises(plots.InputError, match="absent.log"):
        plots.read_accuracy(str(tmp_path / "absent.log"))


def test_bad_number_stops(tmp_path):
    path = write(tmp_path, "command.log", "temp_0 = -40\nreading_0 = x1\n")
    with pytest.raises(plots.InputError, match="line 2"):
        plots.read_accuracy(path)


def test_inl_reads_codes_after_header(tmp_path):
    path = write(tmp_path, "inl.txt", "# code inl_lsb\n9 -0.1172\n10 0.05\n\n")
    assert plots.read_inl(path) == [(9, -0.1172), (10, 0.05)]


@pytest.mark.parametrize("text", ["9 -0.1172\n", "# code inl_lsb\n", "# code inl_lsb\n9 -0.1 extra\n",
                                  "# code inl_lsb\nnine -0.1\n"])
def test_inl_rejects_partial_files(tmp_path, text):
    with pytest.raises(plots.InputError, match="inl.txt"):
        plots.read_inl(write(tmp_path, "inl.txt", text))


def test_noise_reads_parts_and_scale(tmp_path):
    figures = plots.read_noise(write(tmp_path, "command.log", NOISE_LOG))
    assert figures["frontend_lsb"] == 2.2712
    assert figures["c_per_lsb"] == 0.1176
    assert figures["lsb_code"] == 781


@pytest.mark.parametrize("line", ["rms_c = 0.2984\n", "noise: 0.1176 C per LSB at code 781\n"])
def test_noise_needs_every_line(tmp_path, line):
    with pytest.raises(plots.InputError, match="command.log"):
        plots.read_noise(write(tmp_path, "command.log", NOISE_LOG.replace(line, "")))


def test_table_reads_named_columns(tmp_path):
    text = (" time  v(clk)  v(valid)  v(ready)  i(vdd)\n"
            " 0.0  0.0  0.0  0.0  -1e-28\n"
            " 1e-6  1.8  0.0  0.0  -2.5e-4\n")
    table = plots.read_table(write(tmp_path, "whole.txt", text), plots.WHOLE_COLUMNS)
    assert table["time"] == [0.0, 1e-6]
    assert table["i(vdd)"] == [-1e-28, -2.5e-4]


def test_table_rejects_short_rows_and_missing_columns(tmp_path):
    with pytest.raises(plots.InputError, match="line 3 has 2 columns"):
        plots.read_table(write(tmp_path, "whole.txt", "time i(vdd) v(valid) v(ready)\n0 0 0 0\n1e-6 0\n"),
                         plots.WHOLE_COLUMNS)
    with pytest.raises(plots.InputError, match="no column v\\(ready\\)"):
        plots.read_table(write(tmp_path, "other.txt", "time i(vdd) v(valid)\n0 0 0\n1 0 0\n"),
                         plots.WHOLE_COLUMNS)


def test_supply_from_header(tmp_path):
    assert plots.read_supply(write(tmp_path, "header.spice", "* tt\n.temp 27\n.param vdd=1.8\n")) == 1.8
    with pytest.raises(plots.InputError, match="header.spice"):
        plots.read_supply(write(tmp_path, "header.spice", "* tt\n"))


def test_first_rise_skips_edges_before_release():
    times = [0, 1, 2, 3, 4, 5]
    values = [0, 1.8, 0, 0, 1.8, 1.8]
    assert plots.first_rise(times, values, 0.9, 1.5) == pytest.approx(3.5)
    assert plots.first_rise(times, values, 0.9, 4) is None


def test_samples_must_be_complete(tmp_path):
    for number in (1, 2, 3):
        (tmp_path / f"tt_sample_{number}").mkdir()
    (tmp_path / "tt").mkdir()
    assert plots.sample_runs(str(tmp_path), "tt", 3) == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    with pytest.raises(plots.InputError, match="3 runs tt_sample_N"):
        plots.sample_runs(str(tmp_path), "tt", 4)
