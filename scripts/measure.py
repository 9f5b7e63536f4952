"""foytherm measurements"""

import array
import bisect
import json
import math


class MeasureError(Exception):
    pass


# nominal transfer
def load_transfer(path):
    with open(path) as handle:
        data = json.load(handle)
    for key in ("coefficients", "code_min", "code_max"):
        if key not in data:
            raise MeasureError(f"{path}: no '{key}'")
    if len(data["coefficients"]) < 2:
        raise MeasureError(f"{path}: transfer needs at least two coefficients")
    return data


def temperature(code, transfer):
    """Temperature in C for a code, T = sum c_k u^k with u = code / 2048."""
    if not math.isfinite(code):
        raise MeasureError(f"code {code} is not a number")
    u = code / 2048.0
    return sum(c * u ** k for k, c in enumerate(transfer["coefficients"]))


def lsb_in_c(code, transfer):
    """Slope dT/dcode of the transfer at a code, in C per LSB."""
    coefficients = transfer["coefficients"]
    u = code / 2048.0
    slope = sum(k * c * u ** (k - 1) for k, c in enumerate(coefficients) if k)
    return slope / 2048.0


# ideal calibrated converter
def ideal_code(currents, trim=0):
    """Code that an ideal converter calibrated on the same two calibration
    currents gives.  Sampling adds Iin - Ioff into each copier of pair B, so
    S = 2 (Iin - Ioff).  Calibration A samples Ical and sets r = -1/4,
    calibration B adds I_A + I_B and sets r = 3/4."""
    needed = ("iinp", "iinn", "ioff", "ical", "ia", "ib")
    for name in needed:
        if name not in currents or not math.isfinite(currents[name]):
            raise MeasureError(f"current '{name}' missing")
    scale = currents["ia"] + currents["ib"]
    if scale <= 0:
        raise MeasureError("reference halves are not positive")
    s_input = 2 * (currents["iinp"] - currents["iinn"] - currents["ioff"])
    s_cal = 2 * (currents["ical"] - currents["ioff"])
    r = -0.25 + (s_input - s_cal) / scale
    return 1024.0 + 1024.0 * r + trim


# waveform helpers
def crossings(times, values, level, rising=True):
    """Times where values cross level (linear interpolation)."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or columns differ")
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1], values[k]
        if rising and a < level <= b or not rising and a > level >= b:
            t = times[k - 1] + (level - a) * (times[k] - times[k - 1]) / (b - a)
            found.append(t)
    return found


def average(times, values, start, stop):
    """Trapezoidal average of values over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    if start < times[0] or stop > times[-1]:
        raise MeasureError("averaging window outside the waveform")
    area = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], stop)
        if t1 <= t0:
            continue
        slope = (values[k] - values[k - 1]) / (times[k] - times[k - 1])
        v0 = values[k - 1] + slope * (t0 - times[k - 1])
        v1 = values[k - 1] + slope * (t1 - times[k - 1])
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def value_at(times, values, t):
    """Linear interpolation of values at time t."""
    if t < times[0] or t > times[-1]:
        raise MeasureError(f"time {t} outside the waveform")
    for k in range(1, len(times)):
        if times[k] >= t:
            span = times[k] - times[k - 1]
            if span == 0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (t - times[k - 1]) / span
    return values[-1]


def bus_value(times, columns, t, threshold):
    """Unsigned integer from bit columns (most significant first) at time t."""
    word = 0
    for column in columns:
        word = 2 * word + (1 if value_at(times, column, t) > threshold else 0)
    return word


# raw RSD decoding of one digit stream
def rsd_value(digits):
    """r0 = sum (-1)^k e_k 2^-(k+1) with e = d - 1, for digits d in {0, 1, 2}."""
    if not digits:
        raise MeasureError("no digits")
    total = 0.0
    for k, d in enumerate(digits):
        if d not in (0, 1, 2):
            raise MeasureError(f"digit {d} out of range")
        total += (-1) ** k * (d - 1) * 2.0 ** -(k + 1)
    return total


def first_correct(times, errors, tolerance):
    """Time of the first event whose error lies within tolerance, or None."""
    if len(times) != len(errors):
        raise MeasureError("times and errors differ in length")
    for t, error in zip(times, errors):
        if not math.isfinite(error):
            raise MeasureError(f"error {error} is not a number")
        if abs(error) <= tolerance:
            return t
    return None


def worst(values):
    """Largest magnitude, keeping its sign."""
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values, key=abs)


# reading a wrdata table
def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, as a dict of lists."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    table = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}'")
        index = header.index(name)
        try:
            table[name] = [float(row[index]) for row in rows]
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: garbled column '{name}'")
    return table


# noise per conversion
def _noise_power(freqs, density, gain):
    """Power density |density * gain|^2 on a checked, rising frequency grid."""
    if len(freqs) < 2 or len(density) != len(freqs):
        raise MeasureError("noise spectrum too short or columns differ")
    if gain is not None and len(gain) != len(freqs):
        raise MeasureError("gain and spectrum differ in length")
    for value in list(freqs) + list(density) + (list(gain) if gain is not None else []):
        if not math.isfinite(value):
            raise MeasureError(f"noise value {value} is not a number")
    if any(b <= a for a, b in zip(freqs, freqs[1:])) or freqs[0] < 0:
        raise MeasureError("noise frequencies must rise from zero or above")
    if any(d < 0 for d in density):
        raise MeasureError("noise density must not be negative")
    if gain is None:
        return [d * d for d in density]
    return [(d * g) ** 2 for d, g in zip(density, gain)]


def _refine(freqs, power, steps=8):
    """Split each interval of a log-spaced spectrum, following its local power law."""
    fine_f, fine_p = [freqs[0]], [power[0]]
    for (f0, p0), (f1, p1) in zip(zip(freqs, power), zip(freqs[1:], power[1:])):
        for k in range(1, steps + 1):
            x = k / steps
            if f0 > 0 and p0 > 0 and p1 > 0:
                f = f0 * (f1 / f0) ** x
                p = p0 * (p1 / p0) ** (math.log(f / f0) / math.log(f1 / f0))
            else:
                f = f0 + (f1 - f0) * x
                p = p0 + (p1 - p0) * x
            fine_f.append(f)
            fine_p.append(p)
    return fine_f, fine_p


def _cosine_piece(f0, p0, f1, p1, omega):
    """Integral of the line through (f0, p0) and (f1, p1) times cos(omega f)."""
    slope = (p1 - p0) / (f1 - f0)

    def primitive(f):
        value = p0 + slope * (f - f0)
        return value * math.sin(omega * f) / omega + slope * math.cos(omega * f) / omega ** 2

    return primitive(f1) - primitive(f0)


def sampled_variance(freqs, density, gain=None, delay=0.0, sign=0):
    """Variance of a sampled noise, the integral over f of |density * gain|^2
    (1 + sign cos(2 pi f delay)).

    density is one-sided per root Hz, as ngspice's onoise_spectrum.  sign +1
    with a weight of 1/2 is the mean of two samples delay apart; sign -1 is a
    value that is stored and later taken back out, so its slow part cancels.
    The cosine is integrated exactly over each linear piece, so a coarse grid
    does not alias it."""
    if sign not in (-1, 0, 1):
        raise MeasureError(f"sign {sign} must be -1, 0 or 1")
    if sign and not delay > 0:
        raise MeasureError("a weighted spectrum needs a positive delay")
    freqs, power = _refine(list(freqs), _noise_power(freqs, density, gain))
    omega = 2.0 * math.pi * delay
    total = 0.0
    for (f0, p0), (f1, p1) in zip(zip(freqs, power), zip(freqs[1:], power[1:])):
        total += 0.5 * (p0 + p1) * (f1 - f0)
        if sign:
            total += sign * _cosine_piece(f0, p0, f1, p1, omega)
    return total


def code_noise_lsb(sample_variance, step_variance, iref):
    """Noise of one code in LSB from the front of the converter.

    sample_variance: variance of the mean of the two input samples, in A^2.
    step_variance: variance of one receiving copier's sample in a later step.
    The code is 2048 (S0 / 2) / Iref.  Step k adds two such samples to the pair
    sum, which reaches S0 / 2 divided by 2^(k+1), so every later step together
    adds step_variance / 6."""
    for value in (sample_variance, step_variance, iref):
        if not math.isfinite(value):
            raise MeasureError(f"noise value {value} is not a number")
    if iref <= 0 or sample_variance < 0 or step_variance < 0:
        raise MeasureError("noise variances and the reference must be positive")
    return 2048.0 * math.sqrt(sample_variance + step_variance / 6.0) / iref


# reading an ngspice raw file
def read_raw(path):
    """Vectors of the one real plot in an ngspice raw file, ASCII or binary,
    as a dict of lists."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    for mark in (b"Binary:\n", b"Values:\n"):
        split = data.find(mark)
        if split >= 0:
            break
    else:
        raise MeasureError(f"{path}: not an ngspice raw file")
    lines = data[:split].decode("ascii", "replace").splitlines()
    body = data[split + len(mark):]
    header = {}
    names = []
    for k, line in enumerate(lines):
        if line == "Variables:":
            names = [fields.split()[1] for fields in lines[k + 1:] if len(fields.split()) >= 2]
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ngspice raw file")
    if header.get("Flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: only real plots are read")
    if len(names) != count:
        raise MeasureError(f"{path}: garbled variable list")
    if mark == b"Binary:\n":
        values = array.array("d")
        if len(body) != 8 * count * points:
            raise MeasureError(f"{path}: {len(body)} bytes for {count} vectors of {points} points")
        values.frombytes(body)
    else:
        values = []
        for line in body.decode("ascii", "replace").splitlines():
            fields = line.split()
            if fields:
                try:
                    values.append(float(fields[-1]))
                except ValueError:
                    raise MeasureError(f"{path}: garbled value '{line.strip()}'")
        if len(values) != count * points:
            raise MeasureError(f"{path}: {len(values)} values for {count} vectors of {points} points")
    return {name: list(values[k::count]) for k, name in enumerate(names)}


def noise_sources(vectors, prefix="onoise"):
    """Each device's own noise from an ngspice noise plot written with a
    summary, without its parts (ngspice names a part by extending its device's
    name with a dot or an underscore)."""
    names = {}
    for name in vectors:
        bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if bare.startswith(prefix) and bare != prefix:
            names[bare] = name
    ordered = sorted(names)
    devices = {}
    for bare in ordered:
        for mark in (".", "_"):
            k = bisect.bisect_left(ordered, bare + mark)
            if k < len(ordered) and ordered[k].startswith(bare + mark):
                devices[bare[len(prefix):].lstrip("._")] = vectors[names[bare]]
                break
    if not devices:
        raise MeasureError("no noise sources in the plot")
    return devices
