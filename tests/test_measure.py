"""measure.py tests"""

import array
import json
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402


# transfer
def test_temperature_known_polynomial(tmp_path):
    path = tmp_path / "t.json"
    path.write_text(json.dumps({"coefficients": [-100.0, 200.0], "code_min": 0, "code_max": 2047}))
    transfer = measure.load_transfer(str(path))
    assert measure.temperature(1024, transfer) == pytest.approx(0.0)
    assert measure.temperature(2048, transfer) == pytest.approx(100.0)
    assert measure.lsb_in_c(1000, transfer) == pytest.approx(200.0 / 2048)


def test_transfer_missing_key_fails(tmp_path):
    path = tmp_path / "t.json"
    path.write_text(json.dumps({"coefficients": [1.0, 2.0]}))
    with pytest.raises(measure.MeasureError):
        measure.load_transfer(str(path))


def test_transfer_garbled_fails(tmp_path):
    path = tmp_path / "t.json"
    path.write_text("{coefficients: oops")
    with pytest.raises(ValueError):
        measure.load_transfer(str(path))


# ideal converter
def nominal_currents(iin):
    unit = 1.25e-6
    return {"iinp": iin + 5e-6, "iinn": 5e-6, "ioff": 2 * unit, "ical": 3 * unit,
            "ia": 4 * unit, "ib": 4 * unit}


def test_ideal_code_of_known_inputs():
    # D = Iin / Iref gives code 2048 D
    assert measure.ideal_code(nominal_currents(3 * 1.25e-6)) == pytest.approx(768.0)
    assert measure.ideal_code(nominal_currents(0.434e-5)) == pytest.approx(2048 * 0.434)
    assert measure.ideal_code(nominal_currents(0.5e-5), trim=-3) == pytest.approx(1021.0)


def test_ideal_code_tracks_scale_not_units():
    # a calibration input off by 2% moves the offset, the reference halves set the gain
    currents = nominal_currents(0.6e-5)
    currents["ical"] *= 1.02
    shifted = measure.ideal_code(currents)
    assert shifted == pytest.approx(2048 * 0.6 - 1024 * 2 * 0.02 * 3 * 1.25e-6 / 1e-5)
    currents = nominal_currents(0.6e-5)
    currents["ia"] *= 2
    assert measure.ideal_code(currents) == pytest.approx(1075.2)


def test_ideal_code_sign_of_sunk_current():
    low = measure.ideal_code(nominal_currents(0.3e-5))
    high = measure.ideal_code(nominal_currents(0.6e-5))
    assert high - low == pytest.approx(2048 * 0.3)


def test_ideal_code_missing_current_fails():
    currents = nominal_currents(0.5e-5)
    del currents["ioff"]
    with pytest.raises(measure.MeasureError):
        measure.ideal_code(currents)
    currents = nominal_currents(0.5e-5)
    currents["ia"] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.ideal_code(currents)


# waveforms
def test_crossings_rising_and_falling():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.8, 1.8, 0.0, 1.8]
    assert measure.crossings(times, values, 0.9) == pytest.approx([0.5, 3.5])
    assert measure.crossings(times, values, 0.9, rising=False) == pytest.approx([2.5])


def test_average_known_signal():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 2.0]
    assert measure.average(times, values, 0.0, 2.0) == pytest.approx(1.5)
    assert measure.average(times, values, 1.0, 2.0) == pytest.approx(2.0)
    assert measure.average(times, values, 0.5, 1.0) == pytest.approx(1.5)


def test_average_bad_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_bus_value_bit_order():
    times = [0.0, 1.0]
    high, low = [1.8, 1.8], [0.0, 0.0]
    assert measure.bus_value(times, [high, low, low], 0.5, 0.9) == 4
    assert measure.bus_value(times, [low, low, high], 0.5, 0.9) == 1


# decoding
def test_rsd_value_known_streams():
    assert measure.rsd_value([1, 2]) == pytest.approx(-0.25)
    assert measure.rsd_value([2, 0]) == pytest.approx(0.75)
    assert measure.rsd_value([2, 1, 1]) == pytest.approx(0.5)


def test_rsd_value_bad_digit_fails():
    with pytest.raises(measure.MeasureError):
        measure.rsd_value([1, 3])
    with pytest.raises(measure.MeasureError):
        measure.rsd_value([])


def test_first_correct_picks_first_within_tolerance():
    assert measure.first_correct([1.0, 2.0, 3.0], [0.9, -0.3, 0.1], 0.5) == 2.0
    assert measure.first_correct([1.0, 2.0, 3.0], [0.1, 0.9, 0.3], 0.5) == 1.0
    assert measure.first_correct([1.0, 2.0], [0.6, -0.6], 0.5) is None


def test_first_correct_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.first_correct([1.0, 2.0], [0.1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.first_correct([1.0], [float("nan")], 0.5)


def test_worst_either_order():
    assert measure.worst([0.2, -0.7]) == -0.7
    assert measure.worst([-0.7, 0.2]) == -0.7
    assert measure.worst([0.3, 0.1]) == 0.3
    assert measure.worst([0.1, 0.3]) == 0.3
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# tables
def test_read_table(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1 3 4\n")
    table = measure.read_table(str(path), ["time", "v(b)"])
    assert table["v(b)"] == [2.0, 4.0]


def test_read_table_missing_and_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a)\n 0 1\n 1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["v(b)"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["v(a)"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.txt"), ["time"])


# noise
def log_grid(start, stop, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_sampled_variance_white_noise():
    # 1e-12 A per root Hz up to 4 MHz; two samples 0.5 us apart see whole periods of the cosine
    freqs = [k * 1e4 for k in range(401)]
    density = [1e-12] * len(freqs)
    assert measure.sampled_variance(freqs, density) == pytest.approx(4e-18, rel=1e-9)
    assert measure.sampled_variance(freqs, density, delay=0.5e-6, sign=1) == pytest.approx(4e-18, rel=1e-6)
    assert measure.sampled_variance(freqs, density, delay=0.5e-6, sign=-1) == pytest.approx(4e-18, rel=1e-6)
    # stop a quarter period short: the cosine leaves sin(2 pi f T) / (2 pi T)
    freqs = [k * 1e4 for k in range(376)]
    density = [1e-12] * len(freqs)
    tail = 1e-24 / (2 * math.pi * 0.5e-6)
    assert measure.sampled_variance(freqs, density, delay=0.5e-6, sign=1) == pytest.approx(3.75e-18 - tail, rel=1e-6)
    assert measure.sampled_variance(freqs, density, delay=0.5e-6, sign=-1) == pytest.approx(3.75e-18 + tail, rel=1e-6)


def test_sampled_variance_single_pole():
    # |H|^2 = 1 / (1 + (f/fc)^2) integrates to pi fc / 2, and its cosine transform to
    # pi fc / 2 exp(-2 pi fc T), which tells the two signs and a factor of 2 apart
    corner, period = 300e3, 0.5e-6
    freqs = log_grid(1e-2, 1e13)
    density = [1.0] * len(freqs)
    gain = [1 / math.sqrt(1 + (f / corner) ** 2) for f in freqs]
    plain = math.pi * corner / 2
    echo = plain * math.exp(-2 * math.pi * corner * period)
    assert measure.sampled_variance(freqs, density, gain) == pytest.approx(plain, rel=2e-3)
    assert measure.sampled_variance(freqs, density, gain, period, 1) == pytest.approx(plain + echo, rel=2e-3)
    assert measure.sampled_variance(freqs, density, gain, period, -1) == pytest.approx(plain - echo, rel=2e-3)


def test_sampled_variance_bad_input_fails():
    freqs = [1.0, 10.0, 100.0]
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(freqs, [1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(freqs, [1.0, 1.0, 1.0], gain=[1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance([1.0, 100.0, 10.0], [1.0, 1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(freqs, [1.0, float("nan"), 1.0])
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(freqs, [1.0, -1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(freqs, [1.0, 1.0, 1.0], sign=1)
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(freqs, [1.0, 1.0, 1.0], delay=1e-6, sign=2)


def test_code_noise_lsb_weights():
    # 10 nA on a 10 uA reference is 2.048 LSB in the input mean, and a sixth of the variance
    # for each later copier sample
    assert measure.code_noise_lsb(1e-16, 0.0, 1e-5) == pytest.approx(2.048)
    assert measure.code_noise_lsb(0.0, 6e-16, 1e-5) == pytest.approx(2.048)
    assert measure.code_noise_lsb(1e-16, 6e-16, 1e-5) == pytest.approx(2.048 * math.sqrt(2))


def test_code_noise_lsb_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_noise_lsb(1e-16, 1e-16, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.code_noise_lsb(-1e-16, 1e-16, 1e-5)
    with pytest.raises(measure.MeasureError):
        measure.code_noise_lsb(float("nan"), 1e-16, 1e-5)


RAW_HEADER = """Title: * bench
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	onoise_spectrum	voltage-density
	2	onoise_r1	voltage-density
	3	onoise_r1_thermal	voltage-density
	4	onoise.m.x1.m0.1overf	voltage-density
"""


def test_read_raw_ascii_and_binary(tmp_path):
    rows = [[1.0, 5.0, 3.0, 3.0, 4.0], [10.0, 0.5, 0.3, 0.3, 0.4]]
    ascii_path = tmp_path / "a.raw"
    values = "".join(f" {k}\t{row[0]}\n" + "".join(f"\t{v}\n" for v in row[1:]) for k, row in enumerate(rows))
    ascii_path.write_text(RAW_HEADER + "Values:\n" + values)
    binary_path = tmp_path / "b.raw"
    binary_path.write_bytes((RAW_HEADER + "Binary:\n").encode() + array.array("d", rows[0] + rows[1]).tobytes())
    for path in (ascii_path, binary_path):
        vectors = measure.read_raw(str(path))
        assert vectors["frequency"] == [1.0, 10.0]
        assert vectors["onoise_r1"] == [3.0, 0.3]
        assert vectors["onoise.m.x1.m0.1overf"] == [4.0, 0.4]


def test_read_raw_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "none.raw"))
    path = tmp_path / "short.raw"
    path.write_bytes((RAW_HEADER + "Binary:\n").encode() + array.array("d", [1.0] * 9).tobytes())
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))
    path = tmp_path / "garbled.raw"
    path.write_text(RAW_HEADER + "Values:\n 0\t1.0\n\tx\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))
    path = tmp_path / "complex.raw"
    path.write_text(RAW_HEADER.replace("Flags: real", "Flags: complex") + "Values:\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))


def test_noise_sources_drop_parts():
    vectors = {
        "frequency": [1.0],
        "onoise_spectrum": [5.0],
        "onoise_r1": [3.0],
        "onoise_r1_thermal": [3.0],
        "onoise_r1_1overf": [0.0],
        "onoise.m.x1.m0": [4.0],
        "onoise.m.x1.m0.id": [4.0],
        "onoise.m.x1.m0.1overf": [0.0],
        "onoise.m.x1.m01": [2.0],
        "onoise.m.x1.m01.id": [2.0],
    }
    sources = measure.noise_sources(vectors)
    assert sources == {"r1": [3.0], "m.x1.m0": [4.0], "m.x1.m01": [2.0]}
    with pytest.raises(measure.MeasureError):
        measure.noise_sources({"frequency": [1.0], "onoise_spectrum": [5.0]})
