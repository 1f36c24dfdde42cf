# ---------------------------------------------------------------------------
# test_model_trim.py  Q word, both trims and trimmed spread of the model
# ---------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest
from test_model import LSB, PAIR_ENTRY, R1, R2, RS, approx, closed_form, make_corner

from pisplit.model import (Q_REFERENCE, QCODES, ModelError, at_qcode, fit, load_corner,
                           production_trims, q_per_b, q_spread_3sigma_pct,
                           q_spread_trimmed, q_spread_trimmed_3sigma_pct)

# R1 as the string: 96 fixed units and 1.5 units a Q code, the grid's R1
# at the reference Q code
FIXED_UNITS = 96
UNITS_PER_CODE = 1.5
W = 2 * math.pi * 100e3


def r1_at(qcode, r1=R1, per_code=UNITS_PER_CODE):
    return r1 * (FIXED_UNITS + per_code * qcode) / (FIXED_UNITS + per_code * Q_REFERENCE)


def qword(r1=R1, per_code=UNITS_PER_CODE, c_r1=0.0, c_per_code=0.0):
    return {"freq_hz": 100e3, "codes": list(range(QCODES)),
            "y": [[1 / r1_at(qcode, r1, per_code), W * (c_r1 + c_per_code * qcode)]
                  for qcode in range(QCODES)]}


def corner_with(b=2.0, per_code=UNITS_PER_CODE, **values):
    corner = make_corner(b=b, **values)
    corner["r1"]["qword"] = qword(per_code=per_code)
    return corner


def q_at(qcode, b=2.0, per_code=UNITS_PER_CODE, code=12):
    return closed_form(code, r1=r1_at(qcode, per_code=per_code), b=b)[1]


def nearest_qcode(b=2.0, target=4.0):
    """Q code whose exact Q lies nearest target, and the distance of the
    runner-up over that of the winner."""
    ranked = sorted((abs(q_at(qcode, b) - target), qcode) for qcode in range(QCODES))
    return ranked[0][1], ranked[1][0] / max(ranked[0][0], 1e-12)


def nearest_code(qcode, b=2.0):
    """f0 code nearest 100 kHz with the Q word at qcode; C1 is (26 + code)
    LSB and f0 goes as 1/C1."""
    f0 = closed_form(12, r1=r1_at(qcode), b=b)[0]
    ideal = 38 * f0 / 100e3 - 26
    return math.floor(ideal + 0.5), abs(ideal - round(ideal))


# ---------------------------------------------------------------------------
# Q word
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("qcode", [0, 5, 18, 31])
def test_q_word_steps_r1(qcode):
    section = at_qcode(fit(corner_with()), qcode)
    assert section.r1 == approx(r1_at(qcode), rel=1e-9)
    assert section.qcode == qcode
    assert section.centre(12).q == approx(q_at(qcode), rel=1e-5)


def test_q_word_from_one_code_to_another():
    section = fit(corner_with())
    assert at_qcode(at_qcode(section, 3), 27).r1 == approx(r1_at(27), rel=1e-9)
    assert at_qcode(at_qcode(section, 27), 3).r1 == approx(r1_at(3), rel=1e-9)


def test_q_word_q_rises_with_the_code():
    section = fit(corner_with())
    low, high = at_qcode(section, 17).centre(12).q, at_qcode(section, 19).centre(12).q
    assert low < 4 < high
    # 1.26% of R1 a code, and Q goes as R1 to the power 3.5 at the design point
    assert (high / low) ** 0.5 - 1 == approx(0.044, rel=0.05)


def test_q_word_scales_the_fitted_r1():
    # the grid's R1 is 3% above the table's at the reference code, as the
    # follower's output resistance would put it; the word keeps that ratio
    corner = corner_with(r1=1.03 * R1)
    section = at_qcode(fit(corner), 20)
    assert section.r1 == approx(1.03 * r1_at(20), rel=1e-9)


def test_q_word_moves_r1_capacitance():
    corner = corner_with(c_r1=35e-15)
    corner["r1"]["qword"] = qword(c_r1=30e-15, c_per_code=0.2e-15)
    section = fit(corner)
    assert at_qcode(section, 20).c_r1 == approx(35e-15 + 2 * 0.2e-15, rel=1e-9)
    assert at_qcode(section, 3).c_r1 == approx(35e-15 - 15 * 0.2e-15, rel=1e-9)
    # the table's resistance is Re 1/Y, so its capacitance moves R1 by (w R C)^2
    ratio = (1 / complex(*corner["r1"]["qword"]["y"][20])).real \
        / (1 / complex(*corner["r1"]["qword"]["y"][Q_REFERENCE])).real
    assert at_qcode(section, 20).r1 == approx(section.r1 * ratio, rel=1e-12)
    assert ratio != approx(r1_at(20) / R1, rel=1e-9)


def test_q_word_leaves_the_core_alone():
    section = fit(corner_with(g_outpb=1e-8, c_in=40e-15))
    moved = at_qcode(section, 31)
    for name in ("b0", "g_outpb", "c_in_fixed", "r2", "c1_offset", "c2_step"):
        assert getattr(moved, name) == getattr(section, name), name


@pytest.mark.parametrize("qcode", [-1, 32, 13.0, True, None])
def test_q_word_rejects_codes(qcode):
    with pytest.raises(ModelError, match="qcode must be an integer"):
        at_qcode(fit(corner_with()), qcode)


# ---------------------------------------------------------------------------
# Both trims
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("b, expected", [(1.97, 23), (2.0, 18), (2.02, 15)])
@pytest.mark.parametrize("q_codes", [(8, 24), (24, 8)])
def test_both_trims_pick_the_nearest_q_code(b, expected, q_codes):
    qcode, margin = nearest_qcode(b)
    code, off_tie = nearest_code(qcode, b)
    assert qcode == expected and margin > 1.5 and off_tie < 0.4
    trims = production_trims(fit(corner_with(b=b)), q_codes=q_codes)
    assert (trims.qcode, trims.qclamped) == (qcode, False)
    assert (trims.code, trims.clamped) == (code, False)
    assert trims.first.code == 12
    assert trims.final.q == approx(q_at(qcode, b, code=code), rel=1e-5)
    assert abs(trims.final.f0 / 100e3 - 1) < 0.5 / 38


def test_both_trims_design_point():
    trims = production_trims(fit(corner_with()))
    assert (trims.code, trims.qcode) == (12, Q_REFERENCE)
    assert not trims.stepped
    assert trims.f0_ratio == approx(1.0, rel=1e-9)
    assert trims.final.f0 == approx(100e3, rel=1e-5)
    assert trims.final.q == approx(4.0, rel=1e-5)


def test_both_trims_move_f0_code_with_q_code():
    # a higher Q code is a longer R1 and a lower f0, so fewer C1 units
    trims = production_trims(fit(corner_with(b=1.97)))
    assert trims.qcode == 23 and trims.code == 11
    assert trims.f0_ratio == approx(math.sqrt(r1_at(18) / r1_at(23)), rel=2e-3)
    assert trims.f0_ratio < 1


def test_both_trims_q_codes_in_both_orders_agree():
    section = fit(corner_with(b=1.985))
    forward = production_trims(section, f0_codes=(8, 24), q_codes=(8, 24))
    backward = production_trims(section, f0_codes=(24, 8), q_codes=(24, 8))
    assert (forward.code, forward.qcode) == (backward.code, backward.qcode)
    assert forward.q_fit.damping == approx(backward.q_fit.damping, rel=1e-9)
    assert forward.q_fit.period == approx(backward.q_fit.period, rel=1e-9)


@pytest.mark.parametrize("b, per_code, qcode", [(1.90, 1.5, 31), (2.06, 0.5, 0)])
def test_both_trims_clamp(b, per_code, qcode):
    q_end = q_at(qcode, b, per_code)
    assert (q_end < 3.8) if qcode else (q_end > 4.2)
    trims = production_trims(fit(corner_with(b=b, per_code=per_code)))
    assert (trims.qcode, trims.qclamped) == (qcode, True)
    assert trims.final.q == approx(q_end, rel=1e-5)


def test_missing_q_word_cannot_trim_q(tmp_path):
    corner = make_corner()
    assert "qword" not in corner["r1"]
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(corner))
    section = fit(load_corner(path))
    with pytest.raises(ModelError, match="no R1 against the Q code"):
        production_trims(section)
    with pytest.raises(ModelError, match="cannot trim Q"):
        at_qcode(section, Q_REFERENCE)


def test_dead_q_word_fails():
    with pytest.raises(ModelError, match="does not rise"):
        production_trims(fit(corner_with(per_code=0.0)))


def test_reversed_q_word_fails():
    corner = corner_with()
    corner["r1"]["qword"]["y"].reverse()
    with pytest.raises(ModelError, match="does not rise"):
        production_trims(fit(corner))


@pytest.mark.parametrize("change, message", [
    ({"codes": list(range(16))}, "0 to 31 in order"),
    ({"codes": list(range(31, -1, -1))}, "0 to 31 in order"),
    ({"freq_hz": 1e3}, "not 100000"),
    ({"y": [[1 / R1, 0.0]] * 31}, "holds 31 values"),
    ({"y": None}, "not a list"),
    ({"y": [[1 / R1, 0.0]] * 5 + [[0.0, 0.0]] + [[1 / R1, 0.0]] * 26},
     "Q code 5 gives no positive"),
    ({"y": [[1 / R1, 0.0]] * 31 + [[-1 / R1, 0.0]]}, "Q code 31 gives no positive"),
    ({"y": [[1 / R1, 0.0]] * 31 + [[1 / R1, math.nan]]}, "not finite"),
])
def test_garbled_q_word(change, message):
    corner = corner_with()
    corner["r1"]["qword"].update(change)
    with pytest.raises(ModelError, match=message):
        fit(corner)


@pytest.mark.parametrize("key", ["y", "codes", "freq_hz"])
def test_q_word_missing_key(key):
    corner = corner_with()
    del corner["r1"]["qword"][key]
    with pytest.raises(ModelError, match=f"missing key r1.qword.{key}"):
        fit(corner)


def test_q_word_not_an_object():
    corner = corner_with()
    corner["r1"]["qword"] = [1, 2]
    with pytest.raises(ModelError, match="r1.qword is not an object"):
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
    # sigma of B 0.28%, so no draw needs a Q code beyond 0 to 31
    entry = dict(PAIR_ENTRY, delta={"b": [0.004, 0.0]})
    corner = corner_with(mismatch=[entry, dict(entry, element="xcore.x4")])
    section = fit(corner)
    values = q_spread_trimmed(section, corner, draws=40)
    assert values.shape == (40,)
    # untrimmed, Q moves by about 4% a sigma; trimmed, every draw lies
    # within half a Q step (about 2.2% of Q) of 4
    step = q_at(Q_REFERENCE + 1) / q_at(Q_REFERENCE) - 1
    assert 10 < q_spread_3sigma_pct(section, corner) < 14
    assert np.all(np.abs(values / 4 - 1) <= 0.55 * step)
    spread = q_spread_trimmed_3sigma_pct(section, corner, draws=40)
    assert 0.5 < spread < 0.6 * 3 * 100 * step
    assert spread == approx(300 * np.std(values, ddof=1) / np.mean(values), rel=1e-12)


def test_trimmed_spread_needs_entries_and_q_word():
    corner = corner_with()
    with pytest.raises(ModelError, match="no mismatch"):
        q_spread_trimmed(fit(corner), corner, draws=10)
    plain = make_corner(mismatch=[PAIR_ENTRY])
    with pytest.raises(ModelError, match="cannot trim Q"):
        q_spread_trimmed(fit(plain), plain, draws=10)
