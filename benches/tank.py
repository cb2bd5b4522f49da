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


def transform(frequency, exponent):
    return (frequency / 1e9) ** exponent


def untransform(value, exponent):
    if value <= 0:
        raise FitError("a band lies outside the fit")
    return 1e9 * value ** (1.0 / exponent)


def grouped_by_vctrl(measured):
    grouped = {}
    for (band, vctrl), frequency in checked(measured).items():
        grouped.setdefault(round(vctrl, 6), []).append((band, frequency))
    return grouped


def fit_terms(grouped, exponent):
    """Terms at each vctrl point, through band 0 and the single bits exactly, and the sum of
    squared relative frequency errors of the other bands."""
    terms, error = [], 0.0
    for vctrl in sorted(grouped):
        found = dict(grouped[vctrl])
        fixed = transform(found[0], exponent)
        terms.append([fixed, *(transform(found[1 << bit], exponent) - fixed for bit in range(BITS))])
        for band, frequency in grouped[vctrl]:
            if band & (band - 1):
                value = sum(w * a for w, a in zip([1.0, *bits(band)], terms[-1]))
                error += ((untransform(value, exponent) - frequency) / frequency) ** 2 if value > 0 else 1.0
    return terms, error


EXPONENTS = (-6.0, -1.0)


def fit_bank(measured):
    """Fit (f / 1 GHz)^p = a0 + sum of bit_i a_i at each measured vctrl.

    For a lossless tank p is -2 and the terms are the fixed and switched capacitances times
    4 pi^2 L. The core's loss and C1's reactive term bend that, so p is fitted too, on the
    bands with two or more bits set (band 31 besides 0 and the single bits).

    The terms pass through band 0 and the single bits, so a band that the additive form
    misses moves only p. In a least-squares fit of all eight bands most of band 63's misfit
    landed on band 0, the fixed term of every band, and at ss_hot the steps between bands
    with different counts of set bits came out up to 6 MHz off.

    measured maps (band, vctrl) to frequency in Hz."""
    grouped = grouped_by_vctrl(measured)
    if len(grouped) < 2:
        raise FitError("the fit needs two or more vctrl points")
    basis = {0, *(1 << bit for bit in range(BITS))}
    for vctrl, found in grouped.items():
        present = {band for band, _ in found}
        if not basis <= present or not present - basis:
            raise FitError(f"the fit needs band 0, every single bit and a band of two or more bits at {vctrl} V")

    def error(exponent):
        return fit_terms(grouped, exponent)[1]

    # scan, then golden-section search around the best point
    low, high = EXPONENTS
    samples = [low + (high - low) * index / 50 for index in range(51)]
    best = min(range(len(samples)), key=lambda index: error(samples[index]))
    left, right = samples[max(best - 1, 0)], samples[min(best + 1, len(samples) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_left, inner_right = right - ratio * (right - left), left + ratio * (right - left)
        if error(inner_left) < error(inner_right):
            right = inner_right
        else:
            left = inner_left
    exponent = (left + right) / 2
    terms, _ = fit_terms(grouped, exponent)
    return {"vctrl": sorted(grouped), "exponent": exponent, "terms": terms, "drift": None}


def band_values(fit, band):
    """The band's transformed frequency at each vctrl point of the fit, drift included."""
    weights = [1.0, *bits(band)]
    values = [sum(w * a for w, a in zip(weights, terms)) for terms in fit["terms"]]
    if fit["drift"] is not None:
        values = [c0 + c1 * value + c2 * value * value for value, (c0, c1, c2) in zip(values, fit["drift"])]
    return values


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
    value = interpolate(fit["vctrl"], band_values(fit, band), vctrl)
    if value <= 0:
        raise FitError(f"band {band} at {vctrl:.3f} V lies outside the fit")
    return untransform(value, fit["exponent"])


def band_gain(fit, band, vctrl, delta=1e-3):
    return (band_frequency(fit, band, vctrl + delta) - band_frequency(fit, band, vctrl - delta)) / (2 * delta)


def table(fit):
    """Every band's frequency and gain at the fit's vctrl points, as (band, vctrl, frequency, gain) rows."""
    return [(band, vctrl, band_frequency(fit, band, vctrl), band_gain(fit, band, vctrl))
            for band in range(BANDS) for vctrl in fit["vctrl"]]


def nearest_band(fit, target, vctrl):
    return min(range(BANDS), key=lambda band: abs(band_frequency(fit, band, vctrl) - target))


DRIFT_TERMS = 3


def fit_drift(fit, measured):
    """The fit at another temperature: at each vctrl point, the transformed frequency there
    is a quadratic of the one in the fit, y_T = c0 + c1 y + c2 y^2.

    The coil's loss acts through C1 like an added capacitance and a change of the loaded
    inductance, which alone would give c0 and c1. The low bands, whose amplitude is not
    regulated at the slow corner, drift more, and c2 takes that. Four or more bands leave a
    residual: the largest frequency error of the drifted fit on the measured points (Hz)."""
    if fit["drift"] is not None:
        raise FitError("a drifted fit is drifted again")
    grouped = grouped_by_vctrl(measured)
    if sorted(grouped) != list(fit["vctrl"]):
        raise FitError("the drift runs must use the fit's vctrl points")
    coefficients = []
    for index, vctrl in enumerate(fit["vctrl"]):
        if len({band for band, _ in grouped[vctrl]}) < DRIFT_TERMS:
            raise FitError(f"the drift at {vctrl} V needs {DRIFT_TERMS} or more bands")
        rows = []
        for band, _ in grouped[vctrl]:
            value = band_values(fit, band)[index]
            rows.append([1.0, value, value * value])
        values = [transform(frequency, fit["exponent"]) for _, frequency in grouped[vctrl]]
        coefficients.append(solve(rows, values))
    moved = drifted(fit, coefficients)
    residual = max(abs(band_frequency(moved, band, vctrl) - frequency) for (band, vctrl), frequency in measured.items())
    return {"coefficients": coefficients, "residual": residual}


def drifted(fit, coefficients):
    return {"vctrl": list(fit["vctrl"]), "exponent": fit["exponent"], "terms": fit["terms"],
            "drift": [list(row) for row in coefficients]}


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
