"""Tank fit of the oscillator's bands, its drift over temperature, and the loop filter's values."""

import math

BITS = 6
BANDS = 1 << BITS


class FitError(Exception):
    pass


def read_bands(path):
    """Measured bands as {temperature: {(band, vctrl): frequency}} from rows of temp_c band vctrl_v freq_hz."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise FitError(f"can't read {path}: {error}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 4:
            raise FitError(f"{path} line {number}: {len(words)} fields, 4 expected")
        try:
            temp, band, vctrl, frequency = float(words[0]), int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise FitError(f"{path} line {number}: not a number in {line.strip()}") from None
        key = (band, round(vctrl, 6))
        if key in found.setdefault(temp, {}):
            raise FitError(f"{path} line {number}: band {band} at {vctrl} V is given twice")
        found[temp][key] = frequency
    if not found:
        raise FitError(f"{path} holds no band")
    for measured in found.values():
        checked(measured)
    return found


def write_bands(path, measured, title):
    """The inverse of read_bands."""
    rows = [f"# {title}", "# temp_c band vctrl_v freq_hz"]
    for temp in sorted(measured):
        for (band, vctrl), frequency in sorted(measured[temp].items()):
            rows.append(f"{temp:g} {band} {vctrl:.6f} {frequency:.9e}")
    open(path, "w").write("\n".join(rows) + "\n")


def solve(rows, values):
    """Least-squares solution of rows x = values by the normal equations."""
    size = len(rows[0])
    if len(rows) < size:
        raise FitError(f"{len(rows)} equations for {size} unknowns")
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(matrix[index][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise FitError("the measured bands do not fix every unknown of the fit")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, size):
            share = matrix[row][column] / matrix[column][column]
            matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[column])]
            vector[row] -= share * vector[column]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (vector[row] - sum(matrix[row][k] * result[k] for k in range(row + 1, size))) / matrix[row][row]
    return result


def bits(band):
    if not 0 <= band < BANDS:
        raise FitError(f"band {band} is outside 0 to {BANDS - 1}")
    return [(band >> bit) & 1 for bit in range(BITS)]


def checked(measured):
    """The measurements as {(band, vctrl): frequency}, each a positive finite number."""
    if not measured:
        raise FitError("no measured band")
    for (band, vctrl), frequency in measured.items():
        bits(band)
        if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
            raise FitError(f"band {band} at {vctrl} V: {frequency!r} is not a frequency")
    return measured


def fit_bank(measured):
    """Fit 1/f^2 = a0 + sum of bit_i a_i at each measured vctrl: the tank's fixed and
    switched capacitance, each scaled by 4 pi^2 L.

    measured maps (band, vctrl) to frequency in Hz. Returns {"vctrl": [...], "terms": [[a0..a6], ...]}."""
    grouped = {}
    for (band, vctrl), frequency in checked(measured).items():
        grouped.setdefault(round(vctrl, 6), []).append((band, frequency))
    if len(grouped) < 2:
        raise FitError("the fit needs two or more vctrl points")
    points = sorted(grouped)
    terms = []
    for vctrl in points:
        rows = [[1.0, *bits(band)] for band, _ in grouped[vctrl]]
        values = [1.0 / frequency ** 2 for _, frequency in grouped[vctrl]]
        terms.append(solve(rows, values))
    return {"vctrl": points, "terms": terms}


def band_inverse_square(fit, band):
    weights = [1.0, *bits(band)]
    return [sum(w * a for w, a in zip(weights, terms)) for terms in fit["terms"]]


def interpolate(xs, ys, x):
    """Natural cubic spline through the points, straight past the ends with the end slopes."""
    count = len(xs)
    if count < 2 or any(right <= left for left, right in zip(xs, xs[1:])):
        raise FitError("interpolation needs two or more points in rising order")
    spans = [xs[i + 1] - xs[i] for i in range(count - 1)]
    lower, diagonal, upper, rhs = [0.0] * count, [1.0] * count, [0.0] * count, [0.0] * count
    for i in range(1, count - 1):
        lower[i], diagonal[i], upper[i] = spans[i - 1], 2 * (spans[i - 1] + spans[i]), spans[i]
        rhs[i] = 6 * ((ys[i + 1] - ys[i]) / spans[i] - (ys[i] - ys[i - 1]) / spans[i - 1])
    for i in range(1, count):
        share = lower[i] / diagonal[i - 1]
        diagonal[i] -= share * upper[i - 1]
        rhs[i] -= share * rhs[i - 1]
    curvature = [0.0] * count
    curvature[-1] = rhs[-1] / diagonal[-1]
    for i in range(count - 2, -1, -1):
        curvature[i] = (rhs[i] - upper[i] * curvature[i + 1]) / diagonal[i]

    def slope(i, t):
        return ((ys[i + 1] - ys[i]) / spans[i] - spans[i] * (2 * curvature[i] + curvature[i + 1]) / 6
                + curvature[i] * t + (curvature[i + 1] - curvature[i]) / (2 * spans[i]) * t * t)

    if x <= xs[0]:
        return ys[0] + slope(0, 0.0) * (x - xs[0])
    if x >= xs[-1]:
        return ys[-1] + slope(count - 2, spans[-1]) * (x - xs[-1])
    i = max(k for k in range(count - 1) if xs[k] <= x)
    t = x - xs[i]
    return (ys[i] + ((ys[i + 1] - ys[i]) / spans[i] - spans[i] * (2 * curvature[i] + curvature[i + 1]) / 6) * t
            + curvature[i] / 2 * t * t + (curvature[i + 1] - curvature[i]) / (6 * spans[i]) * t ** 3)


def band_frequency(fit, band, vctrl):
    value = interpolate(fit["vctrl"], band_inverse_square(fit, band), vctrl)
    if value <= 0:
        raise FitError(f"band {band} at {vctrl:.3f} V lies outside the fit")
    return 1.0 / math.sqrt(value)


def band_gain(fit, band, vctrl, delta=1e-3):
    return (band_frequency(fit, band, vctrl + delta) - band_frequency(fit, band, vctrl - delta)) / (2 * delta)


def table(fit):
    """Every band's frequency and gain at the fit's vctrl points, as (band, vctrl, frequency, gain) rows."""
    return [(band, vctrl, band_frequency(fit, band, vctrl), band_gain(fit, band, vctrl))
            for band in range(BANDS) for vctrl in fit["vctrl"]]


def nearest_band(fit, target, vctrl):
    return min(range(BANDS), key=lambda band: abs(band_frequency(fit, band, vctrl) - target))


def fit_drift(fit, measured):
    """Slope and offset of 1/f^2 at another temperature against the fit, at each vctrl point:
    y = slope y_fit + offset.

    The coil's loss through C1 acts as an added capacitance (the offset), and the loaded
    inductance scales every band alike (the slope). The varactor's bias moves with
    temperature, so each vctrl point gets its own pair. Returns the pairs and the largest
    frequency error of the drifted fit on the measured points (residual, Hz)."""
    grouped = {}
    for (band, vctrl), frequency in checked(measured).items():
        grouped.setdefault(round(vctrl, 6), []).append((band, frequency))
    if sorted(grouped) != list(fit["vctrl"]):
        raise FitError("the drift runs must use the fit's vctrl points")
    slopes, offsets = [], []
    for vctrl in fit["vctrl"]:
        if len({band for band, _ in grouped[vctrl]}) < 2:
            raise FitError(f"the drift at {vctrl} V needs two or more bands")
        rows = [[1.0 / band_frequency(fit, band, vctrl) ** 2, 1.0] for band, _ in grouped[vctrl]]
        values = [1.0 / frequency ** 2 for _, frequency in grouped[vctrl]]
        slope, offset = solve(rows, values)
        slopes.append(slope)
        offsets.append(offset)
    drift = {"slope": slopes, "offset": offsets}
    moved = drifted(fit, drift)
    drift["residual"] = max(abs(band_frequency(moved, band, vctrl) - frequency)
                            for (band, vctrl), frequency in measured.items())
    return drift


def drifted(fit, drift):
    terms = []
    for row, slope, offset in zip(fit["terms"], drift["slope"], drift["offset"]):
        terms.append([slope * row[0] + offset, *(slope * value for value in row[1:])])
    return {"vctrl": list(fit["vctrl"]), "terms": terms}


def fit_filter(low_hz, low, high_hz, high):
    """R1, C1 and C2 of the network C2 shunt, R1 in series with C1, from its admittance
    (complex, siemens) at two frequencies, one below and one above 1/(2 pi R1 C1).

    With the right C2, the rest of the admittance is R1 in series with C1, whose reactance
    times the frequency is -1/C1 at both frequencies. C2 is found by bisection on that
    condition. The real parts are no use for it, since they only touch at the right C2."""
    for name, value in (("low", low), ("high", high)):
        if not isinstance(value, complex) or not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise FitError(f"the {name} admittance is not a complex number")
    if not 0 < low_hz < high_hz:
        raise FitError("the two frequencies must be positive and in rising order")
    omega_low, omega_high = 2 * math.pi * low_hz, 2 * math.pi * high_hz

    def series(omega, admittance, c2):
        rest = admittance - 1j * omega * c2
        if abs(rest) == 0:
            raise FitError("the admittance is all C2")
        return 1 / rest

    def mismatch(c2):
        return omega_low * series(omega_low, low, c2).imag - omega_high * series(omega_high, high, c2).imag

    # The first sign change on a scan up from zero brackets C2.
    limit = high.imag / omega_high
    if limit <= 0:
        raise FitError("the high admittance is not capacitive")
    steps = 400
    bracket = None
    for index in range(steps):
        left, right = limit * index / steps, limit * (index + 1) / steps
        if mismatch(left) * mismatch(right) <= 0:
            bracket = (left, right)
            break
    if bracket is None:
        raise FitError("the admittance does not fit a shunt C2 with R1 and C1 in series")
    bottom, top = bracket
    for _ in range(100):
        middle = (bottom + top) / 2
        if mismatch(bottom) * mismatch(middle) <= 0:
            top = middle
        else:
            bottom = middle
    c2 = (bottom + top) / 2
    impedances = (series(omega_low, low, c2), series(omega_high, high, c2))
    r1 = sum(impedance.real for impedance in impedances) / 2
    c1 = -1 / (omega_high * impedances[1].imag)
    if r1 <= 0 or c1 <= 0:
        raise FitError("the admittance gives a negative R1 or C1")
    return r1, c1, c2
