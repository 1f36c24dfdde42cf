# ---------------------------------------------------------------------------
# measure.py          centre frequency, Q, trims, step decay, distortion
# ---------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np


class Resonance(NamedTuple):
    f0:   float
    q:    float
    peak: float


class Decay(NamedTuple):
    decay: float
    early: float
    late:  float
    final: float
    dead:  bool


class Trim(NamedTuple):
    code:    int
    clamped: bool
    a:       float
    b:       float
    f0:      float


class QTrim(NamedTuple):
    code:     int
    clamped:  bool
    damping:  tuple             # 1/(f0 Q) = a + b*qcode, in s
    period:   tuple             # 1/f0^2 = a + b*qcode, in s^2
    q:        float             # predicted at code
    f0:       float


class BothTrims(NamedTuple):
    code:      int              # f0 code after both trims
    clamped:   bool
    qcode:     int
    qclamped:  bool
    first:     Trim             # f0 fit at the reference Q code
    q_fit:     QTrim
    f0_ratio:  float            # predicted f0 at the Q code over that at the reference
    stepped:   bool             # the final check moved the Q code by one
    final:     Resonance
    probes:    dict             # (code, qcode): Resonance


def _series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


# ---------------------------------------------------------------------------
# Centre frequency and Q
# ---------------------------------------------------------------------------

def _crossing(x, y, level, top, step):
    index = top
    while y[index + step] >= level:
        index += step
        if not 0 < index < x.size - 1:
            side = "below" if step < 0 else "above"
            raise ValueError(f"the sweep has no -3 dB point {side} the peak")
    inner, outer = index, index + step
    fraction = (y[inner] - level) / (y[inner] - y[outer])
    return x[inner] + fraction * (x[outer] - x[inner])


def peak_and_q(freq, mag):
    """Return the centre frequency, Q and peak gain of a bandpass sweep.

    mag is the linear magnitude at each frequency of a log-spaced AC sweep.
    f0 and the peak come from a parabola in log|H| against log f through the
    largest point and its neighbours. Q is f0 over the distance between the
    half-power points, which are interpolated linearly in log f.

    The sweep must be dense enough for the three-point parabola. At Q = 8,
    200 points a decade hold f0 and Q within 0.05%, while 100 points a
    decade can leave Q up to 0.5% low.
    """
    freq = _series(freq, "freq")
    mag = _series(mag, "mag")
    if freq.shape != mag.shape:
        raise ValueError("freq and mag differ in length")
    if freq.size < 5:
        raise ValueError(f"{freq.size} points are too few for a peak and its Q")
    if (freq <= 0).any() or (np.diff(freq) <= 0).any():
        raise ValueError("frequencies must be positive and increasing")
    if (mag <= 0).any():
        raise ValueError("magnitudes must be positive")

    x = np.log(freq)
    y = np.log(mag)
    top = int(np.argmax(y))
    if top in (0, freq.size - 1):
        raise ValueError("the largest point is at an end of the sweep")

    # vertex
    span = slice(top - 1, top + 2)
    curve, slope, offset = np.polyfit(x[span] - x[top], y[span], 2)
    if curve >= 0:
        raise ValueError("the top of the sweep is flat")
    shift = -slope / (2 * curve)
    x_peak = x[top] + shift
    y_peak = offset + slope * shift / 2

    # half-power points
    level = y_peak - 0.5 * math.log(2)
    if y[top] < level:
        raise ValueError("the sweep is too coarse to place the -3 dB points")
    low = _crossing(x, y, level, top, -1)
    high = _crossing(x, y, level, top, +1)

    f0 = math.exp(x_peak)
    return Resonance(f0, f0 / (math.exp(high) - math.exp(low)), math.exp(y_peak))


# ---------------------------------------------------------------------------
# Production trim
# ---------------------------------------------------------------------------

def _line(code_a, value_a, code_b, value_b):
    """a and b of value = a + b*code through two points."""
    b = (value_b - value_a) / (code_b - code_a)
    return value_a - b * code_a, b


def _nearest_code(ideal, codes):
    """The integer nearest ideal, a tie going up, and that clamped to
    0..codes-1. Ties are widened by 1e-9 of a step to avoid losing one to
    rounding noise."""
    nearest = math.floor(ideal + 0.5 + 1e-9)
    return min(max(nearest, 0), codes - 1), nearest


def fit_trim(code_a, f0_a, code_b, f0_b, target_hz=100e3, codes=32):
    """Pick the trim code from f0 measured at two codes.

    The array is C = C0 + code*dC, so 1/f0 = a + b*code holds exactly. The
    code returned is the integer nearest to (1/target_hz - a)/b, clamped to
    0..codes-1. A tie goes to the higher code, which for a growing array
    (b > 0) is also the code whose f0 lies nearer the target in hertz.
    """
    for label, value in (("f0_a", f0_a), ("f0_b", f0_b), ("target_hz", target_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{label} must be positive and finite, not {value}")
    if code_a == code_b:
        raise ValueError("the two trim points share one code")
    if codes < 1:
        raise ValueError("there must be at least one code")

    a, b = _line(code_a, 1 / f0_a, code_b, 1 / f0_b)
    if b == 0:
        raise ValueError("f0 does not move with the code")

    code, nearest = _nearest_code((1 / target_hz - a) / b, codes)

    period = a + b * code
    if period <= 0:
        raise ValueError(f"the fit gives no positive f0 at code {code}")
    return Trim(code, code != nearest, a, b, 1 / period)


def _q_line(damping, period, code):
    """Q and f0 at a code from the damping and period lines, or None where
    either line is not positive."""
    d = damping[0] + damping[1] * code
    p = period[0] + period[1] * code
    if not (d > 0 and p > 0):
        return None
    return math.sqrt(p) / d, 1 / math.sqrt(p)


def fit_q_trim(code_a, probe_a, code_b, probe_b, target_q=4.0, codes=32, least_step=0.01):
    """Pick the Q code from f0 and Q measured at two Q codes.

    The Q word steps R1, and both the damping 1/(2 pi f0 Q) and 1/f0^2 are
    linear in R1, so each is a line through the two probes (Resonance
    tuples). Q at a code is then sqrt(1/f0^2)/(1/(f0 Q)). A higher code
    gives a higher Q, and the fit must move Q by at least least_step of Q
    per code (the design step is about 4%); anything less means that the
    word does not reach the circuit, and no code is picked. The code taken
    is the one of the two about the exact solution whose Q lies nearer
    target_q, a tie going up, clamped to 0..codes-1.
    """
    for label, probe in (("probe_a", probe_a), ("probe_b", probe_b)):
        for name in ("f0", "q"):
            value = getattr(probe, name, None)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not (math.isfinite(value) and value > 0):
                raise ValueError(f"{label}.{name} must be positive and finite, not {value!r}")
    if not (math.isfinite(target_q) and target_q > 0):
        raise ValueError(f"target_q must be positive and finite, not {target_q!r}")
    if code_a == code_b:
        raise ValueError("the two Q probes share one code")
    if codes < 1:
        raise ValueError("there must be at least one code")

    damping = _line(code_a, 1 / (probe_a.f0 * probe_a.q), code_b, 1 / (probe_b.f0 * probe_b.q))
    period = _line(code_a, 1 / probe_a.f0 ** 2, code_b, 1 / probe_b.f0 ** 2)
    per_code = (probe_b.q / probe_a.q) ** (1 / (code_b - code_a)) - 1
    if not per_code >= least_step:
        raise ValueError(f"Q does not rise with the Q code (Q {probe_a.q:.4g} at code "
                         f"{code_a}, {probe_b.q:.4g} at code {code_b}, {100 * per_code:.2f}% "
                         f"a code against at least {100 * least_step:g}%)")

    # Q = target where p = (target d)^2, a quadratic in the code; the root
    # taken has a positive damping
    d0, d1 = damping
    p0, p1 = period
    a = target_q ** 2 * d1 ** 2
    b = 2 * target_q ** 2 * d0 * d1 - p1
    c = target_q ** 2 * d0 ** 2 - p0
    roots = np.roots([a, b, c]) if a else np.array([-c / b])
    exact = [root.real for root in np.atleast_1d(roots)
             if abs(root.imag) < 1e-9 * (1 + abs(root.real))
             and d0 + d1 * root.real > 0 and p0 + p1 * root.real > 0]
    if not exact:
        raise ValueError(f"the Q fit reaches Q = {target_q:g} at no Q code")
    ideal = exact[0]

    # nearer of the two codes about the solution, a tie going up, then clamped
    below = math.floor(ideal)
    distances = []
    for code in (below + 1, below):
        predicted = _q_line(damping, period, code)
        distance = math.inf if predicted is None else abs(predicted[0] - target_q)
        distances.append((distance, -code))
    nearest = -min(distances)[1]
    code = min(max(nearest, 0), codes - 1)
    predicted = _q_line(damping, period, code)
    if predicted is None:
        raise ValueError(f"the Q fit gives no positive damping at Q code {code}")
    return QTrim(code, code != nearest, damping, period, *predicted)


def _checked(resonance, code, qcode):
    for label in ("f0", "q"):
        value = getattr(resonance, label, None)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not (math.isfinite(value) and value > 0):
            raise ValueError(f"no {label} figure at code {code}, Q code {qcode}: {value!r}")
    return resonance


def trim_both(centre, f0_codes=(8, 24), q_codes=(8, 24), reference_qcode=18,
              target_hz=100e3, target_q=4.0, codes=32, qcodes=32):
    """The production trim of f0 and then of Q, on any section.

    centre(code, qcode) returns the Resonance of the section at one f0 code
    and one Q code, from transistors or from the model. f0 is trimmed at
    the reference Q code by fit_trim, and Q at that f0 code by fit_q_trim.

    The Q word moves f0 by one ratio at every f0 code, which the Q fit
    predicts, so both f0 probes are scaled by it and fit_trim picks the f0
    code again. The section is measured at both codes. Where the Q code
    next to the picked one, with the measured Q scaled by the fit's step
    between them, lies nearer target_q, the Q code moves by one, f0 is
    picked again for it, and the section is measured there.
    """
    probes = {}

    def at(code, qcode):
        if (code, qcode) not in probes:
            probes[(code, qcode)] = _checked(centre(code, qcode), code, qcode)
        return probes[(code, qcode)]

    # f0
    code_a, code_b = f0_codes
    f0_a, f0_b = at(code_a, reference_qcode).f0, at(code_b, reference_qcode).f0
    first = fit_trim(code_a, f0_a, code_b, f0_b, target_hz=target_hz, codes=codes)

    # Q at that f0 code
    qcode_a, qcode_b = q_codes
    q_fit = fit_q_trim(qcode_a, at(first.code, qcode_a), qcode_b, at(first.code, qcode_b),
                       target_q=target_q, codes=qcodes)
    reference = _q_line(q_fit.damping, q_fit.period, reference_qcode)
    if reference is None:
        raise ValueError(f"the Q fit gives no f0 at reference Q code {reference_qcode}")

    def picked(qcode):
        predicted = _q_line(q_fit.damping, q_fit.period, qcode)
        if predicted is None:
            raise ValueError(f"the Q fit gives no positive damping at Q code {qcode}")
        ratio = predicted[1] / reference[1]
        trim = fit_trim(code_a, f0_a * ratio, code_b, f0_b * ratio, target_hz=target_hz,
                        codes=codes)
        return trim, ratio, at(trim.code, qcode)

    trim, ratio, final = picked(q_fit.code)

    # one Q step from the final measurement
    qcode, qclamped, stepped = q_fit.code, q_fit.clamped, False
    for neighbour in (qcode - 1, qcode + 1):
        there = _q_line(q_fit.damping, q_fit.period, neighbour) \
            if 0 <= neighbour < qcodes else None
        if there is not None and abs(final.q * there[0] / q_fit.q - target_q) \
                < abs(final.q - target_q):
            qcode, qclamped, stepped = neighbour, False, True
            trim, ratio, final = picked(qcode)
            break

    return BothTrims(trim.code, trim.clamped, qcode, qclamped, first, q_fit, ratio,
                     stepped, final, probes)


# ---------------------------------------------------------------------------
# Spread over the codes
# ---------------------------------------------------------------------------

def code_spread(values, reference):
    """Return the largest deviation of values from values[reference] in percent.

    values maps each code to a figure (Q at that code, for example). The
    deviation counts both ways, so a code far below the reference is found
    as well as one far above it.
    """
    if reference not in values:
        raise ValueError(f"no value at the reference code {reference}")
    if len(values) < 2:
        raise ValueError("a spread needs at least two codes")
    for code, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the value at code {code} is not positive and finite: {value}")
    base = values[reference]
    return 100 * max(abs(value / base - 1) for value in values.values())


# ---------------------------------------------------------------------------
# Step decay
# ---------------------------------------------------------------------------

# A dead path must fail the decay row, so it reads as this ratio.
DEAD_DECAY = 1000.0


def _window(t, y, start, stop, name):
    # Window edges are sums of times, so they are allowed a rounding error.
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise ValueError(f"the {name} window {start:g} to {stop:g} s is not inside "
                         f"the record ({t[0]:g} to {t[-1]:g} s)")
    inside = (t >= start - slack) & (t <= stop + slack)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"the {name} window holds fewer than three points")
    return y[inside], t[inside]


def step_decay(t, y, step_at, expected, early=(10e-6, 40e-6),
               late=(70e-6, 100e-6), final=(90e-6, 100e-6)):
    """Return the decay of a step response.

    The decay is the peak deviation of y from its final value in the late
    window over the same in the early window. Windows are given in seconds
    after the step at step_at. The final value is the time average of y over
    the final window. expected is the size of the early deviation of a
    working section; an early deviation under a tenth of it means a dead
    path, and the decay then reads DEAD_DECAY.
    """
    t = _series(t, "t")
    y = _series(y, "y")
    if t.shape != y.shape:
        raise ValueError("t and y differ in length")
    if t.size < 10 or (np.diff(t) <= 0).any():
        raise ValueError("time must be increasing, with at least ten points")
    if not (math.isfinite(expected) and expected > 0):
        raise ValueError(f"expected must be positive and finite, not {expected}")

    settled, settled_t = _window(t, y, step_at + final[0], step_at + final[1], "final")
    area = np.sum((settled[1:] + settled[:-1]) / 2 * np.diff(settled_t))
    level = area / (settled_t[-1] - settled_t[0])
    early_y, _ = _window(t, y, step_at + early[0], step_at + early[1], "early")
    late_y, _ = _window(t, y, step_at + late[0], step_at + late[1], "late")
    early_peak = float(np.max(np.abs(early_y - level)))
    late_peak = float(np.max(np.abs(late_y - level)))

    if early_peak < 0.1 * expected:
        return Decay(DEAD_DECAY, early_peak, late_peak, level, True)
    return Decay(late_peak / early_peak, early_peak, late_peak, level, False)


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

def thd(t, y, f0, harmonics=9, periods=None):
    """Return the THD in percent of a periodic waveform at fundamental f0.

    The last whole periods of the record (or the last `periods` of them) are
    resampled uniformly, at 64 points per period of the highest harmonic,
    and the result is 100*sqrt(|H2|^2 + ... + |Hn|^2)/|H1| with n = harmonics.
    """
    t = _series(t, "t")
    y = _series(y, "y")
    if t.shape != y.shape:
        raise ValueError("t and y differ in length")
    if t.size < 2 or (np.diff(t) <= 0).any():
        raise ValueError("time must be increasing")
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be positive and finite, not {f0}")
    if not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise ValueError("harmonics must be an integer of at least 2")

    recorded = math.floor((t[-1] - t[0]) * f0 + 1e-9)
    if recorded < 2:
        raise ValueError("the record is shorter than two periods")
    if periods is None:
        periods = recorded
    if not isinstance(periods, (int, np.integer)) or not 1 <= periods <= recorded:
        raise ValueError(f"periods must be an integer from 1 to {recorded}")

    # uniform resampling
    per_period = 64 * harmonics
    step = 1 / (f0 * per_period)
    grid = t[-1] - periods / f0 + step * np.arange(periods * per_period)
    samples = np.interp(grid, t, y)

    # harmonic lines
    spectrum = np.abs(np.fft.rfft(samples))
    lines = spectrum[periods * np.arange(1, harmonics + 1)]
    if lines[0] <= 1e-12 * spectrum.max():
        raise ValueError("the waveform has no fundamental at f0")
    return 100 * math.sqrt(np.sum(lines[1:] ** 2)) / lines[0]
