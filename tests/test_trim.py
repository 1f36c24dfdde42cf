# ---------------------------------------------------------------------------
# test_trim.py        Q fit and the production trims of f0 and Q
# ---------------------------------------------------------------------------

import math

import pytest

from pisplit.measure import Resonance, fit_q_trim, trim_both

# C = C0 + code*dC with f0 = K/C, so f0 code 12 gives exactly 100 kHz
C0 = 3.6e-12
DC = 0.2e-12
K = 100e3 * 6e-12

# 1/Q = DAMPING - SLOPE*qcode, 4% of Q a code; Q code 8 gives Q = 4
SLOPE = 0.01
DAMPING = 0.25 + 8 * SLOPE


def f0_at(code):
    return K / (C0 + code * DC)


def q_at(qcode):
    return 1 / (DAMPING - SLOPE * qcode)


def qcode_for(q):
    return (DAMPING - 1 / q) / SLOPE


class Biquad:
    """A section whose 1/f0 is linear in the code and 1/Q in the Q code.

    f_shift is the relative move of f0 per Q code away from code 8, and
    the calls are counted.
    """

    def __init__(self, q_scale=1.0, f_shift=0.0, missing=None):
        self.q_scale = q_scale
        self.f_shift = f_shift
        self.missing = missing
        self.calls = []

    def __call__(self, code, qcode):
        self.calls.append((code, qcode))
        f0 = f0_at(code) * (1 + self.f_shift * (qcode - 8))
        q = q_at(qcode) * self.q_scale
        if self.missing == "nan":
            q = math.nan
        elif self.missing == "none":
            q = None
        elif self.missing == "no point" and qcode != 8:
            raise ValueError("the sweep has no -3 dB point above the peak")
        return Resonance(f0, q, 7.0)


# ---------------------------------------------------------------------------
# fit_q_trim
# ---------------------------------------------------------------------------

def fit_both_ways(target, codes=(4, 12)):
    a, b = codes
    forward = fit_q_trim(a, q_at(a), b, q_at(b), target_q=target)
    backward = fit_q_trim(b, q_at(b), a, q_at(a), target_q=target)
    assert forward.code == backward.code and forward.clamped == backward.clamped
    assert forward.b == pytest.approx(backward.b, rel=1e-9)
    return forward


def test_q_fit_exact():
    fit = fit_both_ways(4.0)
    assert fit.code == 8 and not fit.clamped
    assert fit.a == pytest.approx(DAMPING, rel=1e-9)
    assert fit.b == pytest.approx(-SLOPE, rel=1e-9)
    assert fit.q == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("ideal, code", [(10.3, 10), (10.7, 11), (2.4, 2), (13.6, 14)])
def test_q_fit_nearest(ideal, code):
    fit = fit_both_ways(q_at(ideal))
    assert (fit.code, fit.clamped) == (code, False)
    assert fit.q == pytest.approx(q_at(code), rel=1e-9)


@pytest.mark.parametrize("ideal, code", [(-2.0, 0), (-0.6, 0), (15.6, 15), (19.0, 15)])
def test_q_fit_clamps(ideal, code):
    fit = fit_both_ways(q_at(ideal))
    assert (fit.code, fit.clamped) == (code, True)
    assert fit.q == pytest.approx(q_at(code), rel=1e-9)


@pytest.mark.parametrize("arguments, message", [
    ((4, 4.0, 12, 4.0), "does not rise"),                # b of zero
    ((4, 4.5, 12, 3.6), "does not rise"),                # wrong sign
    ((4, 4.0, 12, 4.1), "does not rise"),                # 0.3% a code
    ((4, 4.0, 4, 5.0), "one code"),
    ((4, math.nan, 12, 5.0), "q_a"),
    ((4, 3.5, 12, math.inf), "q_b"),
    ((4, None, 12, 5.0), "q_a"),
    ((4, 3.5, 12, -5.0), "q_b"),
])
def test_q_fit_rejects(arguments, message):
    with pytest.raises(ValueError, match=message):
        fit_q_trim(*arguments)


# ---------------------------------------------------------------------------
# trim_both
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("f0_codes, q_codes", [((8, 24), (4, 12)), ((24, 8), (12, 4)),
                                               ((8, 24), (12, 4)), ((24, 8), (4, 12))])
def test_both_trims_pick_the_right_codes(f0_codes, q_codes):
    # Q 10% low: the Q code must rise by about 2.5 codes from 8
    biquad = Biquad(q_scale=0.9)
    result = trim_both(biquad, f0_codes=f0_codes, q_codes=q_codes)
    ideal = qcode_for(4.0 / 0.9)
    assert result.qcode == round(ideal) == 11 and not result.qclamped
    assert result.code == 12 and not result.clamped and not result.retrimmed
    assert result.final.f0 == pytest.approx(100e3, rel=1e-9)
    assert result.final.q == pytest.approx(0.9 * q_at(11), rel=1e-9)
    assert result.q_fit.b == pytest.approx(-SLOPE / 0.9, rel=1e-9)
    assert set(biquad.calls) == {(8, 8), (24, 8), (12, 4), (12, 12), (12, 11)}


@pytest.mark.parametrize("q_scale, qcode", [(0.7, 15), (1.4, 0)])
def test_both_trims_clamp_the_q_code(q_scale, qcode):
    result = trim_both(Biquad(q_scale=q_scale))
    assert (result.qcode, result.qclamped) == (qcode, True)
    assert result.final.q == pytest.approx(q_scale * q_at(qcode), rel=1e-9)


def test_q_word_that_moves_f0_trims_f0_again():
    # 0.6% of f0 a Q code, and the Q trim goes 4 codes up: f0 rises 2.4%,
    # more than half a step (1.7%), so f0 is trimmed again
    biquad = Biquad(q_scale=0.84, f_shift=0.006)
    result = trim_both(biquad)
    assert result.qcode == 12
    assert result.first.code == 12 and result.retrimmed
    assert result.moved_hz == pytest.approx(0.024 * 100e3, rel=1e-6)
    assert result.step_hz == pytest.approx(f0_at(11.5) - f0_at(12.5), rel=1e-9)

    ideal = (K * 1.024 / 100e3 - C0) / DC
    assert result.code == round(ideal) == 13
    assert result.final.f0 == pytest.approx(f0_at(13) * 1.024, rel=1e-9)
    assert result.final.q == pytest.approx(0.84 * q_at(12), rel=1e-9)
    assert (13, 12) in biquad.calls


def test_small_move_keeps_the_f0_code():
    result = trim_both(Biquad(q_scale=0.84, f_shift=0.001))
    assert not result.retrimmed and result.code == 12
    assert result.moved_hz == pytest.approx(0.004 * 100e3, rel=1e-6)


@pytest.mark.parametrize("missing, message", [("nan", "no q figure"), ("none", "no q figure"),
                                              ("no point", "no -3 dB point")])
def test_missing_q_figure_fails(missing, message):
    with pytest.raises(ValueError, match=message):
        trim_both(Biquad(missing=missing))


def test_dead_q_word_fails():
    biquad = Biquad()
    biquad_q = {4: 4.0, 12: 4.0}

    def centre(code, qcode):
        resonance = biquad(code, qcode)
        return resonance._replace(q=biquad_q.get(qcode, 4.0))

    with pytest.raises(ValueError, match="does not rise"):
        trim_both(centre)
