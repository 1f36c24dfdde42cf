# ---------------------------------------------------------------------------
# test_trim.py        Q fit and the production trims of f0 and Q
# ---------------------------------------------------------------------------

import math

import pytest

from pisplit.measure import Resonance, fit_q_trim, trim_both

# The plan's biquad: C2 = 1.75 C1, C1 = C0 + code*dC, R1 stepped by the Q
# word, D = R2 C2 + R1 (C1 + C2 - B C2). With B = 2 the reference Q code 18
# gives R1 = 1.75 R2, Q = 4, and f0 code 12 exactly 100 kHz.
R2 = 150e3
R1_REFERENCE = 1.75 * R2
R1_STEP = 0.012                 # of R1_REFERENCE per Q code
REFERENCE = 18
DC = 0.2e-12
C0 = 1 / (2 * math.pi * 100e3 * 1.75 * R2) - 12 * DC


def r1_at(qcode):
    return R1_REFERENCE * (1 + R1_STEP * (qcode - REFERENCE))


def resonance(code, qcode, b=2.0):
    c1 = C0 + code * DC
    c2 = 1.75 * c1
    r1 = r1_at(qcode)
    f0 = 1 / (2 * math.pi * math.sqrt(r1 * R2 * c1 * c2))
    damping = R2 * c2 + r1 * (c1 + c2 - b * c2)
    return Resonance(f0, 1 / (2 * math.pi * f0 * damping), 7.0)


def q_at(qcode, b=2.0):
    return resonance(12, qcode, b).q


class Biquad:
    """The plan's biquad at any code and Q code, with a relative error of B,
    an optional tilt of Q over the f0 code, and the calls counted."""

    def __init__(self, b_error=0.0, q_tilt=0.0, missing=None):
        self.b = 2 * (1 + b_error)
        self.q_tilt = q_tilt
        self.missing = missing
        self.calls = []

    def __call__(self, code, qcode):
        self.calls.append((code, qcode))
        result = resonance(code, qcode, self.b)
        q = result.q * (1 + self.q_tilt * (code - 12))
        if self.missing == "nan":
            q = math.nan
        elif self.missing == "none":
            q = None
        elif self.missing == "no point" and qcode != REFERENCE:
            raise ValueError("the sweep has no -3 dB point above the peak")
        return result._replace(q=q)


# ---------------------------------------------------------------------------
# fit_q_trim
# ---------------------------------------------------------------------------

def fit_both_ways(target, codes=(8, 24), b=2.0):
    a, c = codes
    forward = fit_q_trim(a, resonance(12, a, b), c, resonance(12, c, b), target_q=target)
    backward = fit_q_trim(c, resonance(12, c, b), a, resonance(12, a, b), target_q=target)
    assert forward.code == backward.code and forward.clamped == backward.clamped
    for got, expected in zip(forward.damping + forward.period,
                             backward.damping + backward.period):
        assert got == pytest.approx(expected, rel=1e-9)
    return forward


def test_q_fit_exact():
    fit = fit_both_ways(4.0)
    assert fit.code == REFERENCE and not fit.clamped
    assert fit.q == pytest.approx(4.0, rel=1e-9)
    assert fit.f0 == pytest.approx(100e3, rel=1e-9)

    # the lines in s and s^2: 2 pi D and 4 pi^2 R1 R2 C1 C2
    c1 = C0 + 12 * DC
    step = 2 * math.pi * R1_REFERENCE * R1_STEP * (c1 - 1.75 * c1)
    assert fit.damping[1] == pytest.approx(step, rel=1e-9)
    assert fit.period[1] == pytest.approx(
        4 * math.pi ** 2 * R1_REFERENCE * R1_STEP * R2 * 1.75 * c1 ** 2, rel=1e-9)


@pytest.mark.parametrize("ideal, code", [(10.3, 10), (10.7, 11), (2.4, 2), (28.6, 29)])
def test_q_fit_nearest(ideal, code):
    fit = fit_both_ways(q_at(ideal))
    assert (fit.code, fit.clamped) == (code, False)
    assert fit.q == pytest.approx(q_at(code), rel=1e-9)
    assert fit.f0 == pytest.approx(resonance(12, code).f0, rel=1e-9)


def test_q_fit_nearest_in_q():
    # Q grows faster than linearly with the code, so just above the middle
    # between codes 20 and 21 the lower code's Q is still the nearer
    target = q_at(20.505)
    assert abs(q_at(20) - target) < abs(q_at(21) - target)
    assert fit_both_ways(target).code == 20


@pytest.mark.parametrize("ideal, code", [(-2.0, 0), (-0.6, 0), (31.6, 31), (34.0, 31)])
def test_q_fit_clamps(ideal, code):
    fit = fit_both_ways(q_at(ideal))
    assert (fit.code, fit.clamped) == (code, True)
    assert fit.q == pytest.approx(q_at(code), rel=1e-9)


def test_q_fit_follows_b():
    # 2% less B lowers Q by about a quarter, and the word must add R1
    fit = fit_both_ways(4.0, b=1.96)
    exact = [code for code in range(32) if q_at(code, 1.96) < 4.0 < q_at(code + 1, 1.96)]
    assert fit.code in (exact[0], exact[0] + 1) and fit.code > REFERENCE + 5


@pytest.mark.parametrize("arguments, message", [
    ((8, Resonance(100e3, 4.0, 7), 24, Resonance(95e3, 4.0, 7)), "does not rise"),
    ((8, Resonance(100e3, 4.5, 7), 24, Resonance(95e3, 3.6, 7)), "does not rise"),
    ((8, Resonance(100e3, 4.0, 7), 24, Resonance(95e3, 4.3, 7)), "does not rise"),
    ((8, Resonance(100e3, 4.0, 7), 8, Resonance(95e3, 5.0, 7)), "one code"),
    ((8, Resonance(100e3, math.nan, 7), 24, Resonance(95e3, 5.0, 7)), "probe_a.q"),
    ((8, Resonance(100e3, 3.5, 7), 24, Resonance(math.inf, 5.0, 7)), "probe_b.f0"),
    ((8, Resonance(100e3, None, 7), 24, Resonance(95e3, 5.0, 7)), "probe_a.q"),
    ((8, Resonance(100e3, 3.5, 7), 24, Resonance(95e3, -5.0, 7)), "probe_b.q"),
    ((8, (100e3, 3.5), 24, Resonance(95e3, 5.0, 7)), "probe_a"),
])
def test_q_fit_rejects(arguments, message):
    with pytest.raises(ValueError, match=message):
        fit_q_trim(*arguments)


# ---------------------------------------------------------------------------
# trim_both
# ---------------------------------------------------------------------------

def expected_codes(b_error):
    """The Q code whose Q is nearest 4 and the f0 code nearest 100 kHz there."""
    b = 2 * (1 + b_error)
    qcode = min(range(32), key=lambda code: (abs(q_at(code, b) - 4), -code))
    code = min(range(32), key=lambda code: abs(resonance(code, qcode, b).f0 - 100e3))
    return code, qcode


@pytest.mark.parametrize("f0_codes, q_codes", [((8, 24), (8, 24)), ((24, 8), (24, 8)),
                                               ((8, 24), (24, 8)), ((24, 8), (8, 24))])
def test_both_trims_pick_the_right_codes(f0_codes, q_codes):
    # 1% less B: Q about 13% low, so the word adds R1 and f0 falls with it
    biquad = Biquad(b_error=-0.01)
    result = trim_both(biquad, f0_codes=f0_codes, q_codes=q_codes)
    code, qcode = expected_codes(-0.01)
    assert (result.code, result.qcode) == (code, qcode)
    assert qcode > REFERENCE + 2 and code < 12
    assert not (result.clamped or result.qclamped or result.stepped)
    assert result.first.code == 12
    assert result.f0_ratio == pytest.approx(math.sqrt(r1_at(REFERENCE) / r1_at(qcode)),
                                            rel=1e-9)
    assert result.final == resonance(code, qcode, biquad.b)
    assert set(biquad.calls) == {(8, REFERENCE), (24, REFERENCE), (12, 8), (12, 24),
                                 (code, qcode)}


# A part with 8% more B has no positive damping at Q code 18, so its
# probes sit at the low end
@pytest.mark.parametrize("b_error, q_codes, reference, qcode", [
    (-0.06, (8, 24), REFERENCE, 31), (0.08, (0, 4), 2, 0)])
def test_both_trims_clamp_the_q_code(b_error, q_codes, reference, qcode):
    result = trim_both(Biquad(b_error=b_error), q_codes=q_codes, reference_qcode=reference)
    assert (result.qcode, result.qclamped) == (qcode, True)
    assert not result.stepped


def b_error_for(qcode):
    """The error of B that puts Q = 4 exactly at qcode, by bisection."""
    low, high = -0.05, 0.02
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if q_at(qcode, 2 * (1 + middle)) < 4 else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("tilt, move", [(-0.03, -1), (0.03, 1)])
def test_final_check_steps_the_q_code(tilt, move):
    # Q exactly 4 at Q code 23 on the probes' f0 code. Q tilts by 3% a
    # code over the f0 code, and the f0 code falls by one at Q codes 22 to
    # 24, so the measured Q is 3% off, more than half a step, and the Q
    # code moves one step toward 4
    biquad = Biquad(b_error=b_error_for(23), q_tilt=tilt)
    result = trim_both(biquad)
    fitted = result.q_fit.code
    assert fitted == 23 and result.q_fit.q == pytest.approx(4.0, rel=1e-9)
    assert result.stepped and result.qcode == fitted + move

    code = min(range(32), key=lambda code: abs(resonance(code, result.qcode, biquad.b).f0
                                               - 100e3))
    assert result.code == code
    assert result.final.q == pytest.approx(
        resonance(code, result.qcode, biquad.b).q * (1 + tilt * (code - 12)), rel=1e-9)
    assert abs(result.final.q - 4) < abs(biquad(code, fitted).q - 4)


def test_small_tilt_keeps_the_q_code():
    result = trim_both(Biquad(b_error=b_error_for(23), q_tilt=0.01))
    assert result.code != 12
    assert not result.stepped and result.qcode == result.q_fit.code == 23


@pytest.mark.parametrize("missing, message", [("nan", "no q figure"), ("none", "no q figure"),
                                              ("no point", "no -3 dB point")])
def test_missing_q_figure_fails(missing, message):
    with pytest.raises(ValueError, match=message):
        trim_both(Biquad(missing=missing))


def test_dead_q_word_fails():
    biquad = Biquad()

    def centre(code, qcode):
        return biquad(code, REFERENCE)

    with pytest.raises(ValueError, match="does not rise"):
        trim_both(centre)


# ---------------------------------------------------------------------------
# Held codes of the trim bench
# ---------------------------------------------------------------------------

def trim_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "trim.py"
    spec = importlib.util.spec_from_file_location("trim_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("code, qcode, held", [("", "", None), ("12", "19", (12, 19)),
                                                ("19.0", "12", (19, 12))])
def test_held_codes(monkeypatch, code, qcode, held):
    monkeypatch.setenv("SIGNOFF_HOLD_CODE", code)
    monkeypatch.setenv("SIGNOFF_HOLD_QCODE", qcode)
    assert trim_bench().held_codes() == held


@pytest.mark.parametrize("code, qcode", [("12", ""), ("", "19"), ("12.5", "19"), ("a", "1")])
def test_held_codes_rejects(monkeypatch, code, qcode):
    monkeypatch.setenv("SIGNOFF_HOLD_CODE", code)
    monkeypatch.setenv("SIGNOFF_HOLD_QCODE", qcode)
    with pytest.raises(SystemExit):
        trim_bench().held_codes()
