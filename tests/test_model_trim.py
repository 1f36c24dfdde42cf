# ---------------------------------------------------------------------------
# test_model_trim.py  Q word, both trims and trimmed spread of the model
# ---------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest
from test_model import LSB, PAIR_ENTRY, R1, R2, RS, approx, closed_form, make_corner

from pisplit.model import (ModelError, at_qcode, fit, load_corner, production_trims,
                           q_per_b, q_spread_3sigma_pct, q_spread_trimmed,
                           q_spread_trimmed_3sigma_pct)

# B rises 0.25% a Q code from the design B at code 8
STEP = 0.0025


def qword(step=STEP, codes=range(16), b=2.0):
    return {"freq_hz": 100e3, "codes": list(codes),
            "b": [[b * (1 + step * (code - 8)), 0.0] for code in codes],
            "y_in": [[0.0, 0.0] for _ in codes]}


def corner_with(step=STEP, b=2.0, codes=range(16), **values):
    corner = make_corner(b=b, **values)
    corner["core"]["qword"] = qword(step, codes, b)
    return corner


def inverse_q(code, qcode, b=2.0, step=STEP):
    return 1 / closed_form(code, b=b * (1 + step * (qcode - 8)))[1]


def expected_qcode(code, b=2.0, step=STEP, target=4.0):
    """Nearest Q code on the exact line 1/Q = a + slope*qcode."""
    slope = inverse_q(code, 1, b, step) - inverse_q(code, 0, b, step)
    ideal = (1 / target - inverse_q(code, 0, b, step)) / slope
    return ideal, min(max(math.floor(ideal + 0.5), 0), 15)


# ---------------------------------------------------------------------------
# Q word
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("qcode", [0, 5, 8, 15])
def test_q_word_steps_b(qcode):
    section = at_qcode(fit(corner_with()), qcode)
    assert section.b0 == approx(2 * (1 + STEP * (qcode - 8)), rel=1e-9)
    assert section.centre(12).q == approx(1 / inverse_q(12, qcode), rel=1e-5)


def test_q_word_between_given_codes_and_beyond():
    section = fit(corner_with(codes=(4, 8, 12)))
    for qcode in (0, 6, 15):
        assert at_qcode(section, qcode).b0 == approx(2 * (1 + STEP * (qcode - 8)), rel=1e-9)
    # from one Q code to another, not only from the reference
    assert at_qcode(at_qcode(section, 3), 11).b0 == approx(2 * (1 + 3 * STEP), rel=1e-9)


def test_q_word_moves_outpb_admittance():
    corner = corner_with()
    corner["core"]["qword"]["y_in"] = [[1e-9 * code, 2 * math.pi * 100e3 * 1e-15 * code]
                                       for code in range(16)]
    section = fit(corner)
    moved = at_qcode(section, 12)
    assert moved.g_outpb - section.g_outpb == approx(4e-9, rel=1e-9)
    assert moved.c_in_fixed - section.c_in_fixed == approx(4e-15, rel=1e-9)


# ---------------------------------------------------------------------------
# Both trims
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("b", [1.97, 2.0, 2.02])
@pytest.mark.parametrize("q_codes", [(4, 12), (12, 4)])
def test_both_trims_pick_the_nearest_q_code(b, q_codes):
    section = fit(corner_with(b=b))
    trims = production_trims(section, q_codes=q_codes)
    ideal, qcode = expected_qcode(12, b=b)
    assert abs(ideal - round(ideal)) < 0.4
    assert (trims.code, trims.clamped) == (12, False)
    assert (trims.qcode, trims.qclamped) == (qcode, False)
    assert trims.final.q == approx(1 / inverse_q(12, qcode, b=b), rel=1e-5)
    assert trims.final.f0 == approx(closed_form(12)[0], rel=1e-5)
    assert not trims.retrimmed


def test_both_trims_q_codes_in_both_orders_agree():
    section = fit(corner_with(b=1.985))
    forward = production_trims(section, f0_codes=(8, 24), q_codes=(4, 12))
    backward = production_trims(section, f0_codes=(24, 8), q_codes=(12, 4))
    assert (forward.code, forward.qcode) == (backward.code, backward.qcode)
    assert forward.q_fit.b == approx(backward.q_fit.b, rel=1e-6)


@pytest.mark.parametrize("b, qcode", [(1.94, 15), (2.06, 0)])
def test_both_trims_clamp(b, qcode):
    ideal, _ = expected_qcode(12, b=b)
    assert ideal < -0.5 or ideal > 15.5
    trims = production_trims(fit(corner_with(b=b)))
    assert (trims.qcode, trims.qclamped) == (qcode, True)
    assert trims.final.q == approx(1 / inverse_q(12, qcode, b=b), rel=1e-5)


def test_missing_q_word_cannot_trim_q(tmp_path):
    corner = make_corner()
    assert "qword" not in corner["core"]
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(corner))
    section = fit(load_corner(path))
    with pytest.raises(ModelError, match="no B against the Q code"):
        production_trims(section)
    with pytest.raises(ModelError, match="cannot trim Q"):
        at_qcode(section, 8)


def test_dead_q_word_fails():
    with pytest.raises(ModelError, match="does not rise"):
        production_trims(fit(corner_with(step=0.0)))


@pytest.mark.parametrize("change, message", [
    ({"codes": [4, 12]}, "with 8 among them"),
    ({"codes": [8]}, "two or more"),
    ({"codes": [12, 8, 4]}, "rising"),
    ({"codes": [0, 8, 16]}, "0 to 15"),
    ({"freq_hz": 1e3}, "not 100000"),
    ({"b": [[2.0, 0.0]] * 15}, "holds 15 values"),
    ({"y_in": None}, "not a list"),
    ({"b": [[2.0, 0.0]] * 8 + [[0.0, 0.0]] + [[2.0, 0.0]] * 7}, "not positive"),
])
def test_garbled_q_word(change, message):
    corner = corner_with()
    corner["core"]["qword"].update(change)
    with pytest.raises(ModelError, match=message):
        fit(corner)


def test_q_word_missing_key():
    corner = corner_with()
    del corner["core"]["qword"]["b"]
    with pytest.raises(ModelError, match="missing key core.qword.b"):
        fit(corner)


# ---------------------------------------------------------------------------
# Sensitivity and spread
# ---------------------------------------------------------------------------

def test_q_per_b_known_answer():
    # d ln Q / d ln B = B R1' C2 / D, with R1' = R1 in parallel with the source
    r1 = 1 / (1 / R1 + 1 / RS)
    c1 = 38 * LSB
    c2 = 1.75 * c1
    damping = r1 * c1 + R2 * c2 + r1 * c2 - 2 * r1 * c2
    assert q_per_b(fit(make_corner()), 12) == approx(2 * r1 * c2 / damping, rel=5e-4)
    assert 2 * r1 * c2 / damping == approx(14, rel=0.01)


def test_trimmed_spread_within_half_a_step():
    # sigma of B 0.28%, so no draw needs a Q code beyond 0 to 15
    entry = dict(PAIR_ENTRY, delta={"b": [0.004, 0.0]})
    corner = corner_with(mismatch=[entry, dict(entry, element="xcore.x4")])
    section = fit(corner)
    values = q_spread_trimmed(section, corner, draws=40)
    assert values.shape == (40,)
    # untrimmed, Q moves by about 4% a sigma; trimmed, every draw lies
    # within half a Q step (about 3.5% of Q) of 4
    assert 10 < q_spread_3sigma_pct(section, corner) < 14
    assert np.all(np.abs(1 / values - 0.25) <= 0.55 * 0.25 * 14 * STEP)
    spread = q_spread_trimmed_3sigma_pct(section, corner, draws=40)
    assert 0.5 < spread < 0.6 * 3 * 100 * 14 * STEP
    assert spread == approx(300 * np.std(values, ddof=1) / np.mean(values), rel=1e-12)


def test_trimmed_spread_needs_entries_and_q_word():
    corner = corner_with()
    with pytest.raises(ModelError, match="no mismatch"):
        q_spread_trimmed(fit(corner), corner, draws=10)
    plain = make_corner(mismatch=[PAIR_ENTRY])
    with pytest.raises(ModelError, match="cannot trim Q"):
        q_spread_trimmed(fit(plain), plain, draws=10)
