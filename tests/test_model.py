# ---------------------------------------------------------------------------
# test_model.py       section model, corner files, budget, THD and noise
# ---------------------------------------------------------------------------

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pisplit.model import (CODES, ModelError, crossing, fit, input_noise_a_rthz,
                           load_corner, nearest_code, predict, production_trim,
                           q_budget, q_spread_3sigma_pct, thd_pct, worst_q)

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

# Design point: B = 2, R1 = 1.75 R2 with the source across it, C2 = 1.75 C1,
# and f0 = 100 kHz at code 12, where C1 is 38 LSB
R2 = 150e3
RS = 10e6
R1 = 1 / (1 / (1.75 * R2) - 1 / RS)
LSB = 1 / (2 * math.pi * 1.75 * R2 * 100e3) / 38
IBIAS = 1.29e-6
GRID = [1e3] + list(np.geomspace(20e3, 500e3, 61))


def approx(value, rel):
    # pytest.approx allows 1e-12 absolute by default, which would pass any
    # capacitance or noise density
    return pytest.approx(value, rel=rel, abs=0)


def pairs(values):
    return [[float(np.real(value)), float(np.imag(value))] for value in values]


def make_corner(name="tt", r1=R1, r2=R2, b=2.0, a=1.0, c1_offset=26 * LSB, c1_step=LSB,
                ratio=1.75, c2_offset=None, c2_step=None, res_ohm=RS, cap_f=0.0,
                g_outpb=0.0, c_in=0.0, c_amp=0.0, c_r1=0.0, wire_in=0.0, wire_amp=0.0,
                c2_in=(0.0, 0.0), c2_amp=(0.0, 0.0),
                b_pole=math.inf, a_pole=math.inf, amp_v=None, in_i=None,
                noise=(0.0, 0.0, 0.0),
                mismatch=(), temp=27.0, res="typical", cap="typical"):
    """A corner file's contents from lumped values, as the bench writes them."""
    freq = np.array(GRID)
    s = 2j * np.pi * freq
    codes = np.arange(CODES)
    s_array = 2j * np.pi * 100e3
    c1 = c1_offset + codes * c1_step
    c2 = ratio * c1
    if c2_offset is not None:
        c2 = c2_offset + codes * c2_step
    current = np.linspace(-0.8, 0.8, 33) * IBIAS
    voltage = 1.1 + r2 * current if amp_v is None else amp_v(current)
    in_v = 0.7 + np.linspace(-0.25, 0.25, 33)
    in_current = -g_outpb * (in_v - 0.7) if in_i is None else in_i(in_v - 0.7)
    return {
        "format": "pisplit-corner-2",
        "note": "built by tests/test_model.py from lumped values",
        "corner": {"name": name, "process": "tt", "vdd": 1.8, "temp": temp,
                   "res": res, "cap": cap},
        "source": {"res_ohm": res_ohm, "cap_f": cap_f},
        "wiring": {"in_f": wire_in, "amp_f": wire_amp},
        "freq_hz": [float(value) for value in freq],
        "core": {
            "y_amp": pairs(1 / r2 + s * c_amp),
            "b": pairs(b / (1 + 1j * freq / b_pole)),
            "a": pairs(a / (1 + 1j * freq / a_pole)),
            "y_in": pairs(g_outpb + s * c_in),
            "ibias_a": IBIAS,
            "in_v": 0.7, "amp_v": 1.1,
            "gm_rb": 1.02,
            "amp_dc": {"i_a": [float(value) for value in current],
                       "v_v": [float(value) for value in voltage]},
            "in_dc": {"v_v": [float(value) for value in in_v],
                      "i_a": [float(value) for value in in_current]},
            "noise": {"amp_a2_hz": noise[0], "in_a2_hz": noise[1],
                      "outpa_a2_hz": noise[2]},
        },
        "r1": {"y": pairs(1 / r1 + s * c_r1)},
        "c1": {"codes": list(range(CODES)), "y": pairs(s_array * c1)},
        "c2": {"codes": list(range(CODES)),
               "y11": pairs(s_array * (c2 + c2_in[0] + codes * c2_in[1])),
               "y12": pairs(-s_array * c2),
               "y22": pairs(s_array * (c2 + c2_amp[0] + codes * c2_amp[1]))},
        "mismatch": [dict(entry) for entry in mismatch],
    }


def closed_form(code, r1=R1, r2=R2, b=2.0, ratio=1.75, c1_offset=26 * LSB, c1_step=LSB):
    """f0, Q and centre gain of s R1 C2 / (s^2 R1 R2 C1 C2 + s D + 1)."""
    r1 = 1 / (1 / r1 + 1 / RS)
    c1 = c1_offset + code * c1_step
    c2 = ratio * c1
    damping = r1 * c1 + r2 * c2 + r1 * c2 - b * r1 * c2
    root = math.sqrt(r1 * r2 * c1 * c2)
    return 1 / (2 * math.pi * root), root / damping, r1 * c2 / damping


# ---------------------------------------------------------------------------
# Known biquad
# ---------------------------------------------------------------------------

def test_design_point():
    centre = fit(make_corner()).centre(12)
    assert centre.f0 == approx(100e3, rel=1e-5)
    assert centre.q == approx(4, rel=1e-5)
    assert centre.peak == approx(7, rel=1e-5)


@pytest.mark.parametrize("code, values", [
    (0, {}),
    (31, {}),
    (12, {"r1": 1.75 * R2 / 1.2}),
    (12, {"b": 1.9}),
    (20, {"ratio": 1.5}),
    (5, {"r1": R2, "r2": 1.75 * R2}),       # R1 and R2 swapped
    (12, {"r2": 2 * R2}),
])
def test_closed_form(code, values):
    model = {key: value for key, value in values.items()}
    f0, q, gain = closed_form(code, **model)
    centre = fit(make_corner(**model)).centre(code)
    assert centre.f0 == approx(f0, rel=1e-5)
    assert centre.q == approx(q, rel=1e-5)
    assert centre.peak == approx(gain, rel=1e-5)


def test_swapped_resistors_move_q():
    q = fit(make_corner(r1=R2, r2=1.75 * R2)).centre(12).q
    assert abs(q / 4 - 1) > 0.5


def test_fixed_capacitance_at_in_adds_to_c1():
    wired = fit(make_corner(wire_in=30 * LSB, cap_f=10 * LSB, c_in=5 * LSB, c_r1=0.25 * LSB,
                            c2_in=(6 * LSB, 0.0)))
    larger = fit(make_corner(c1_offset=77.25 * LSB, c2_offset=1.75 * 26 * LSB,
                             c2_step=1.75 * LSB))
    freq = np.geomspace(20e3, 500e3, 50)
    assert np.allclose(wired.response(12, freq), larger.response(12, freq), rtol=1e-9)
    assert not np.allclose(fit(make_corner(wire_amp=55 * LSB)).response(12, freq),
                           larger.response(12, freq), rtol=1e-3)


def test_bottom_plate_at_amp_is_a_load_on_amp():
    freq = np.geomspace(20e3, 500e3, 50)
    plate = fit(make_corner(c2_amp=(20 * LSB, 0.5 * LSB))).response(20, freq)
    wire = fit(make_corner(wire_amp=30 * LSB)).response(20, freq)
    assert np.allclose(plate, wire, rtol=1e-9)
    assert not np.allclose(plate, fit(make_corner()).response(20, freq), rtol=1e-3)


def test_unstable_section():
    section = fit(make_corner(b=2.2))
    with pytest.raises(ModelError, match="unstable"):
        section.centre(12)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def test_fit_recovers_lumped_values():
    values = dict(r1=270e3, r2=155e3, b=1.968, a=0.995, b_pole=9e6, a_pole=12e6,
                  g_outpb=0.018 / 270e3, c_in=40e-15, c_amp=60e-15, c_r1=35e-15,
                  wire_in=8e-15, wire_amp=8e-15, cap_f=30e-15,
                  c2_in=(50e-15, 1.2e-15), c2_amp=(20e-15, 0.3e-15))
    section = fit(make_corner(**values))
    expected = dict(r1=270e3, r2=155e3, b0=1.968, a0=0.995, b_pole_hz=9e6,
                    a_pole_hz=12e6, g_outpb=0.018 / 270e3, c_in_fixed=40e-15,
                    c_amp_fixed=60e-15, c_r1=35e-15, c_wire_in=8e-15, c_wire_amp=8e-15,
                    c_source=30e-15, g_source=1 / RS, c1_offset=26 * LSB, c1_step=LSB,
                    c2_offset=1.75 * 26 * LSB, c2_step=1.75 * LSB, c2_in_offset=50e-15,
                    c2_in_step=1.2e-15, c2_amp_offset=20e-15, c2_amp_step=0.3e-15,
                    c2_c1_step=1.75, r1_over_r2=270 / 155, ibias=IBIAS, gm_rb=1.02)
    for name, value in expected.items():
        assert getattr(section, name) == approx(value, rel=1e-6), name
    assert section.fit_error_pct < 1e-4


def test_fit_bands():
    # resistances from the lowest frequency, gains and capacitances from the band
    corner = make_corner(c_amp=60e-15, b_pole=9e6)
    corner["core"]["b"][0] = [2.02, 0.0]
    corner["core"]["y_amp"][0] = [1 / 140e3, 0.0]
    section = fit(corner)
    assert section.b0 == approx(2.0, rel=1e-6)
    assert section.b_pole_hz == approx(9e6, rel=1e-4)
    assert section.r2 == approx(140e3, rel=1e-12)
    assert section.c_amp_fixed == approx(60e-15, rel=1e-6)
    assert section.fit_error_pct == approx(100 * (150 / 140 - 1), rel=1e-3)


def test_fit_rejects_negative_r2():
    corner = make_corner()
    corner["core"]["y_amp"][0][0] = -1e-6
    with pytest.raises(ModelError, match="R2"):
        fit(corner)


def test_missing_gm_rb_is_kept_missing():
    corner = make_corner()
    corner["core"]["gm_rb"] = None
    assert fit(corner).gm_rb is None


# ---------------------------------------------------------------------------
# Trim and ranking
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("scale, code", [(1.0, 12), (38 / 43.3, 17), (38 / 30.6, 5)])
def test_production_trim(scale, code):
    # arrays scaled so that 100 kHz falls at code 12, 17.3 and 4.6
    section = fit(make_corner(c1_offset=26 * LSB * scale, c1_step=LSB * scale))
    trim = production_trim(section)
    f0, _ = predict(section)
    assert (trim.code, trim.clamped) == (code, False)
    assert nearest_code(dict(enumerate(f0)), 100e3) == code


@pytest.mark.parametrize("values, code", [
    ({3: 104e3, 4: 101e3, 5: 98.5e3}, 4),
    ({3: 104e3, 4: 101.6e3, 5: 98.5e3}, 5),
    ({4: 101e3, 5: 99e3}, 5),                 # tie goes to the higher code
])
def test_nearest_code_both_orders(values, code):
    forward = dict(sorted(values.items()))
    backward = dict(sorted(values.items(), reverse=True))
    assert nearest_code(forward, 100e3) == code
    assert nearest_code(backward, 100e3) == code


@pytest.mark.parametrize("values, code", [
    ({0: 3.2, 12: 4.0, 31: 5.4}, 31),
    ({0: 3.05, 12: 4.0, 31: 5.4}, 0),
    ({0: 5.6, 12: 4.0, 31: 2.9}, 31),
    ({0: 3.5, 31: 5.0}, 0),                   # tie goes to the lower code
])
def test_worst_q_both_orders(values, code):
    forward = dict(sorted(values.items()))
    backward = dict(sorted(values.items(), reverse=True))
    assert worst_q(forward, 3.0, 5.5) == code
    assert worst_q(backward, 3.0, 5.5) == code


def test_worst_q_sequence():
    assert worst_q([4.0, 3.1, 4.2], 3.0, 5.5) == 1
    assert worst_q([4.0, 5.4, 3.2], 3.0, 5.5) == 1


@pytest.mark.parametrize("values", [{}, {0: math.nan}, {32: 4.0}, {-1: 4.0}, {0: "4"}, [None]])
def test_ranking_rejects(values):
    with pytest.raises(ModelError):
        nearest_code(values, 100e3)
    with pytest.raises(ModelError):
        worst_q(values, 3.0, 5.5)


# ---------------------------------------------------------------------------
# Corner files
# ---------------------------------------------------------------------------

def write(path, corner):
    path.write_text(json.dumps(corner))
    return path


def test_load_corner(tmp_path):
    corner = make_corner()
    assert load_corner(write(tmp_path / "tt.json", corner)) == corner


def test_missing_corner_file(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        load_corner(tmp_path / "model_tt.json")


def test_bad_json(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(make_corner())[:-20])
    with pytest.raises(ModelError, match="not JSON"):
        load_corner(path)


def without(corner, *keys):
    table = corner
    for key in keys[:-1]:
        table = table[key]
    del table[keys[-1]]
    return corner


def replaced(corner, value, *keys):
    table = corner
    for key in keys[:-1]:
        table = table[key]
    table[keys[-1]] = value
    return corner


@pytest.mark.parametrize("keys", [("format",), ("core",), ("core", "b"), ("r1", "y"),
                                  ("c2", "y12"), ("core", "amp_dc", "v_v"),
                                  ("core", "noise", "in_a2_hz"), ("core", "noise", "outpa_a2_hz"),
                                  ("corner", "temp"),
                                  ("mismatch",), ("freq_hz",)])
def test_missing_key(tmp_path, keys):
    path = write(tmp_path / "tt.json", without(make_corner(), *keys))
    with pytest.raises(ModelError, match="missing key"):
        load_corner(path)


@pytest.mark.parametrize("keys", [("core", "b", 10, 1), ("r1", "y", 0, 0),
                                  ("core", "ibias_a"), ("c1", "y", 31, 1),
                                  ("core", "amp_dc", "v_v", 16), ("freq_hz", 3)])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite(tmp_path, keys, value):
    path = write(tmp_path / "tt.json", replaced(make_corner(), value, *keys))
    with pytest.raises(ModelError, match="non-finite"):
        load_corner(path)
    with pytest.raises(ModelError, match="not finite"):
        fit(replaced(make_corner(), value, *keys))


@pytest.mark.parametrize("keys, cut", [(("core", "b"), 1), (("core", "y_amp"), 1),
                                       (("c1", "y"), 1), (("c2", "y22"), 2),
                                       (("r1", "y"), 1), (("core", "amp_dc", "v_v"), 1)])
def test_wrong_length(tmp_path, keys, cut):
    corner = make_corner()
    table = corner
    for key in keys:
        table = table[key]
    del table[-cut:]
    with pytest.raises(ModelError, match="values, not"):
        load_corner(write(tmp_path / "tt.json", corner))


@pytest.mark.parametrize("keys, value, message", [
    (("format",), "pisplit-corner-0", "format"),
    (("format",), "pisplit-corner-1", "format"),
    (("c1", "codes"), list(range(1, 33)), "codes"),
    (("core", "b", 4), [2.0], "pair"),
    (("core", "ibias_a"), "1.3e-6", "not a number"),
    (("core", "ibias_a"), -1e-6, "positive"),
    (("freq_hz", 5), 1e9, "increasing"),
    (("mismatch",), [{"group": "pair", "element": "x3", "code": None,
                      "delta": {"b": [0.01, 0.0]}}], "group"),
    (("mismatch",), [{"group": "R1", "element": "xr1", "code": 40,
                      "delta": {"y_r1": [1e-9, 0.0]}}], "code"),
    (("mismatch",), [{"group": "R1", "element": "xr1", "code": None,
                      "delta": {"r1": [1e-9, 0.0]}}], "unknown key"),
    (("corner",), [], "not an object"),
])
def test_garbled(tmp_path, keys, value, message):
    path = write(tmp_path / "tt.json", replaced(make_corner(), value, *keys))
    with pytest.raises(ModelError, match=message):
        load_corner(path)


def test_section_and_corner_must_match():
    section = fit(make_corner(name="tt"))
    with pytest.raises(ModelError, match="fitted at tt"):
        q_budget(section, make_corner(name="ss_hot", mismatch=[R1_ENTRY]), 12)


# ---------------------------------------------------------------------------
# Q budget
# ---------------------------------------------------------------------------

R1_ENTRY = {"group": "R1", "element": "xr1", "code": None,
            "delta": {"y_r1": [0.01 / R1, 0.0]}}
PAIR_ENTRY = {"group": "core pair", "element": "xcore.x3", "code": None,
              "delta": {"b": [0.01, 0.0]}}
C2_ENTRY = {"group": "C2 units", "element": "pisplit_c2", "code": 31,
            "delta": {"c2_rel": 0.002}}


def change_pct(code, **values):
    return 100 * abs(closed_form(code, **values)[1] / closed_form(code)[1] - 1)


def test_q_budget_single_entry():
    corner = make_corner(mismatch=[R1_ENTRY])
    budget = q_budget(fit(corner), corner, 12)
    expected = change_pct(12, r1=R1 / 1.01)
    assert budget["R1"] == approx(expected, rel=1e-4)
    assert budget["total"] == approx(expected, rel=1e-4)
    assert set(budget) == {"R1", "total"}


def test_q_budget_in_quadrature():
    corner = make_corner(mismatch=[R1_ENTRY, PAIR_ENTRY, dict(PAIR_ENTRY, element="xcore.x4")])
    budget = q_budget(fit(corner), corner, 12)
    r1_part = change_pct(12, r1=R1 / 1.01)
    pair_part = change_pct(12, b=2.01)
    assert pair_part > 2 * r1_part
    assert budget["core pair"] == approx(math.sqrt(2) * pair_part, rel=1e-4)
    assert budget["total"] == approx(math.sqrt(r1_part ** 2 + 2 * pair_part ** 2),
                                            rel=1e-4)


def test_q_budget_array_entry_at_its_code():
    corner = make_corner(mismatch=[C2_ENTRY, dict(C2_ENTRY, code=0, delta={"c2_rel": 0.003})])
    section = fit(corner)
    assert q_budget(section, corner, 31)["C2 units"] == approx(
        change_pct(31, ratio=1.75 * 1.002), rel=1e-3)
    assert q_budget(section, corner, 0)["C2 units"] == approx(
        change_pct(0, ratio=1.75 * 1.003), rel=1e-3)


def test_q_budget_array_entry_scaled_to_another_code():
    corner = make_corner(mismatch=[C2_ENTRY])
    scaled = 0.002 * math.sqrt(57 / 38)
    assert q_budget(fit(corner), corner, 12)["C2 units"] == approx(
        change_pct(12, ratio=1.75 * (1 + scaled)), rel=1e-3)


def test_q_spread_takes_the_larger_code():
    corner = make_corner(mismatch=[PAIR_ENTRY, C2_ENTRY, dict(C2_ENTRY, code=0,
                                                             delta={"c2_rel": 0.02})])
    section = fit(corner)
    at_0 = q_budget(section, corner, 0)["total"]
    at_31 = q_budget(section, corner, 31)["total"]
    assert at_0 > at_31
    assert q_spread_3sigma_pct(section, corner) == approx(3 * at_0, rel=1e-12)
    assert q_spread_3sigma_pct(section, corner, codes=(31, 0)) == approx(3 * at_0,
                                                                               rel=1e-12)


def test_q_budget_without_entries():
    corner = make_corner()
    with pytest.raises(ModelError, match="no mismatch"):
        q_budget(fit(corner), corner, 12)


# ---------------------------------------------------------------------------
# Distortion and noise
# ---------------------------------------------------------------------------

def harmonic_transfer(freq, code=12):
    """Current into the amplifier per volt in series with R2, ideal section."""
    r1 = 1 / (1 / R1 + 1 / RS)
    c1 = (26 + code) * LSB
    c2 = 1.75 * c1
    s = 2j * math.pi * freq
    den = s * s * r1 * R2 * c1 * c2 + s * (r1 * c1 + R2 * c2 + r1 * c2 - 2 * r1 * c2) + 1
    return abs(s * c2 * (1 + s * r1 * c1) / den)


@pytest.mark.parametrize("k2, k3, a", [(2e10, 0.0, 1.0), (-3e10, 0.0, 1.0), (0.0, 4e16, 1.0),
                                      (2e10, 4e16, 1.0), (2e10, 4e16, 0.8)])
def test_thd_polynomial_input(k2, k3, a):
    corner = make_corner(a=a, amp_v=lambda i: 1.1 + R2 * i + k2 * i ** 2 + k3 * i ** 3)
    section = fit(corner)
    peak = 0.4 * IBIAS
    swing = peak / a
    f0 = section.centre(12).f0
    second = a * harmonic_transfer(2 * f0) * abs(k2) * swing ** 2 / 2
    third = a * harmonic_transfer(3 * f0) * abs(k3) * swing ** 3 / 4
    expected = 100 * math.hypot(second, third) / peak
    assert thd_pct(section, corner, 12, peak) == approx(expected, rel=1e-6)


def test_thd_square_law_size():
    # 0.1% of R2 IBIAS of second-order term at 0.4 IBIAS, so the sign and the
    # factor of 1/2 are both seen
    k2 = 2e10
    corner = make_corner(amp_v=lambda i: 1.1 + R2 * i + k2 * i ** 2)
    value = thd_pct(fit(corner), corner, 12, 0.4 * IBIAS)
    assert 100 * harmonic_transfer(200e3) * k2 * 0.4 * IBIAS / 2 == approx(value,
                                                                                  rel=1e-5)
    assert thd_pct(fit(corner), corner, 12, 0.2 * IBIAS) == approx(value / 2, rel=1e-6)


def test_thd_square_law_pair():
    # The split pair in square law gives v = R2 IBIAS (sqrt(1 + x) - sqrt(1 - x))
    # with x = i / IBIAS, which is R2 IBIAS (x + x^3 / 8 + 7 x^5 / 128), so the
    # third harmonic is R2 IBIAS (x^3 / 32 + 35 x^5 / 2048) and there is no second.
    corner = make_corner(amp_v=lambda i: 1.1 + R2 * IBIAS * (np.sqrt(1 + i / IBIAS)
                                                             - np.sqrt(1 - i / IBIAS)))
    section = fit(corner)
    x = 0.4
    third = R2 * (x ** 2 / 32 + 35 * x ** 4 / 2048)
    expected = 100 * harmonic_transfer(3 * section.centre(12).f0) * third
    assert expected == pytest.approx(0.64, abs=0.01)
    assert thd_pct(section, corner, 12, x * IBIAS) == approx(expected, rel=0.02)


def test_thd_linear_input():
    corner = make_corner()
    assert thd_pct(fit(corner), corner, 12, 0.4 * IBIAS) < 1e-6


def test_thd_sweep_too_short():
    corner = make_corner()
    with pytest.raises(ModelError, match="short of the swing"):
        thd_pct(fit(corner), corner, 12, 0.9 * IBIAS)


def test_thd_sweep_too_coarse():
    corner = make_corner()
    corner["core"]["amp_dc"]["i_a"] = corner["core"]["amp_dc"]["i_a"][::4]
    corner["core"]["amp_dc"]["v_v"] = corner["core"]["amp_dc"]["v_v"][::4]
    with pytest.raises(ModelError, match="fewer than 7"):
        thd_pct(fit(corner), corner, 12, 0.4 * IBIAS)


def in_transfer(freq, code=12):
    """Current into the amplifier per current into in, ideal section."""
    r1 = 1 / (1 / R1 + 1 / RS)
    c1 = (26 + code) * LSB
    c2 = 1.75 * c1
    s = 2j * math.pi * freq
    den = s * s * r1 * R2 * c1 * c2 + s * (r1 * c1 + R2 * c2 + r1 * c2 - 2 * r1 * c2) + 1
    return abs(s * r1 * c2 / den)


@pytest.mark.parametrize("c2", [4e-7, -4e-7])
def test_thd_from_the_swing_at_in(c2):
    # i = c2 dv^2 into in; v(in) = i_amp R2 (1 + 1/(s C2 R2)) in the ideal section
    corner = make_corner(in_i=lambda dv: c2 * dv ** 2)
    section = fit(corner)
    peak = 0.4 * IBIAS
    f0 = section.centre(12).f0
    swing = peak * R2 * abs(1 + 1 / (2j * math.pi * f0 * 1.75 * 38 * LSB * R2))
    expected = 100 * in_transfer(2 * f0) * abs(c2) * swing ** 2 / 2 / peak
    assert expected == pytest.approx(0.5, rel=0.5)
    assert thd_pct(section, corner, 12, peak) == approx(expected, rel=1e-4)
    assert thd_pct(section, corner, 12, peak, parts=("amp",)) < 1e-6


def test_thd_parts_add_as_phasors():
    k2, c2 = 2e10, 4e-7
    corner = make_corner(amp_v=lambda i: 1.1 + R2 * i + k2 * i ** 2,
                         in_i=lambda dv: c2 * dv ** 2)
    section = fit(corner)
    peak = 0.4 * IBIAS
    amp = thd_pct(section, corner, 12, peak, parts=("amp",))
    at_in = thd_pct(section, corner, 12, peak, parts=("in",))
    both = thd_pct(section, corner, 12, peak)
    assert abs(amp - at_in) < both < amp + at_in
    flipped = make_corner(amp_v=lambda i: 1.1 + R2 * i + k2 * i ** 2,
                          in_i=lambda dv: -c2 * dv ** 2)
    assert thd_pct(fit(flipped), flipped, 12, peak) != approx(both, rel=1e-3)


def test_thd_without_the_in_curve():
    corner = make_corner()
    del corner["core"]["in_dc"]
    section = fit(corner)
    with pytest.raises(ModelError, match="no core.in_dc"):
        thd_pct(section, corner, 12, 0.4 * IBIAS)
    assert thd_pct(section, corner, 12, 0.4 * IBIAS, parts=("amp",)) < 1e-6


def test_thd_in_curve_too_short():
    corner = make_corner()
    for key in ("v_v", "i_a"):
        corner["core"]["in_dc"][key] = corner["core"]["in_dc"][key][14:19]
    with pytest.raises(ModelError, match="in_dc.v_v is not a list of at least 7"):
        fit(corner)
    corner = make_corner()
    for key in ("v_v", "i_a"):
        corner["core"]["in_dc"][key] = corner["core"]["in_dc"][key][10:23]
    with pytest.raises(ModelError, match="short of the swing"):
        thd_pct(fit(corner), corner, 12, 0.4 * IBIAS)


def test_noise():
    noise_amp, noise_in = 4e-24, 2e-24
    corner = make_corner(noise=(noise_amp, noise_in, 0.0), temp=85.0)
    four_kt = 4 * BOLTZMANN * (85 + 273.15)
    c1 = 38 * LSB
    w = 2 * math.pi * 100e3
    referred = abs((1 / R1 + 1 / RS + 1j * w * 2.75 * c1) / (1j * w * 1.75 * c1)) ** 2
    expected = math.sqrt(four_kt * (1 / R1 + 1 / RS) + noise_in + noise_amp * referred)
    assert input_noise_a_rthz(fit(corner), corner, 12) == approx(expected, rel=1e-9)


def test_noise_at_outpa_is_referred_through_the_whole_gain():
    noise_out = 9e-24
    corner = make_corner(noise=(0.0, 0.0, noise_out))
    section = fit(corner)
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    gain = abs(section.response(12, np.array([100e3]))[0])
    expected = math.sqrt(four_kt * (1 / R1 + 1 / RS) + noise_out / gain ** 2)
    assert input_noise_a_rthz(section, corner, 12) == approx(expected, rel=1e-9)
    assert gain > 3


def test_noise_only_at_the_given_frequency():
    corner = make_corner()
    with pytest.raises(ModelError, match="noise at"):
        input_noise_a_rthz(fit(corner), corner, 12, freq_hz=1e3)


# ---------------------------------------------------------------------------
# Res against cap
# ---------------------------------------------------------------------------

def test_crossing():
    res_entry = dict(R1_ENTRY, delta={"y_r1": [1e-8, 0.0], "c2_rel": 0.5})
    cap_entry = dict(C2_ENTRY, delta={"c2_rel": 0.001, "b": [0.5, 0.0]})
    res_side = make_corner(name="ss_hot", r2=160e3, c1_step=0.9 * LSB, res="high",
                           cap="high", mismatch=[res_entry, C2_ENTRY])
    cap_side = make_corner(name="ss_hot_lowrc", r2=140e3, c1_step=1.1 * LSB, res="low",
                           cap="low", mismatch=[cap_entry, R1_ENTRY])
    combined = crossing(res_side, cap_side)
    section = fit(combined)
    assert section.r2 == approx(160e3, rel=1e-9)
    assert section.c1_step == approx(1.1 * LSB, rel=1e-9)
    assert (combined["corner"]["res"], combined["corner"]["cap"]) == ("high", "low")
    assert combined["mismatch"] == [
        dict(R1_ENTRY, delta={"y_r1": [1e-8, 0.0]}),
        dict(C2_ENTRY, delta={"c2_rel": 0.001}),
    ]
    flipped = fit(crossing(cap_side, res_side))
    assert (flipped.r2, flipped.c1_step) == approx((140e3, 0.9 * LSB), rel=1e-9)


def test_crossing_from_files(tmp_path):
    res_path = write(tmp_path / "res.json", make_corner(r2=160e3))
    cap_path = write(tmp_path / "cap.json", make_corner(c1_step=1.1 * LSB))
    section = fit(crossing(res_path, cap_path))
    assert (section.r2, section.c1_step) == approx((160e3, 1.1 * LSB), rel=1e-9)


@pytest.mark.parametrize("values", [{"temp": 85.0}, {"wire_in": 9e-15}])
def test_crossing_rejects_other_conditions(values):
    with pytest.raises(ModelError, match="differ"):
        crossing(make_corner(), make_corner(**values))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model_report.py"),
                           *arguments], capture_output=True, text=True)


def with_q_word(corner):
    # 96 fixed units and 1.5 a Q code, R1 at Q code 18
    corner["r1"]["qword"] = {
        "freq_hz": 100e3, "codes": list(range(32)),
        "y": [[123 / (R1 * (96 + 1.5 * qcode)), 0.0] for qcode in range(32)]}
    return corner


def test_report(tmp_path):
    entries = [PAIR_ENTRY, C2_ENTRY, dict(C2_ENTRY, code=0)]
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_lowrc"):
        write(tmp_path / f"model_{corner}.json",
              with_q_word(make_corner(name=corner, mismatch=entries)))
    result = report("--cases", str(tmp_path), "--plot", str(tmp_path / "q.png"),
                    "--draws", "10")
    assert result.returncode == 0, result.stderr
    assert "code" in result.stdout and "ss_hot_lowrc" in result.stdout
    assert "trimmed code           12 (not clamped)" in result.stdout
    assert "trimmed Q code         18 (not clamped)" in result.stdout
    assert "q at Q code 18         4.0000 (code 12)" in result.stdout
    assert (tmp_path / "q.png").stat().st_size > 0


def test_report_without_q_word(tmp_path):
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_lowrc"):
        write(tmp_path / f"model_{corner}.json", make_corner(name=corner,
                                                             mismatch=[PAIR_ENTRY]))
    result = report("--cases", str(tmp_path), "--plot", str(tmp_path / "q.png"))
    assert result.returncode != 0
    assert "cannot trim Q" in result.stderr
    assert not (tmp_path / "q.png").exists()


def test_report_missing_corner_file(tmp_path):
    write(tmp_path / "model_tt.json", make_corner(mismatch=[PAIR_ENTRY]))
    result = report("--cases", str(tmp_path), "--plot", str(tmp_path / "q.png"))
    assert result.returncode != 0
    assert "model_ss_cold.json" in result.stderr
    assert not (tmp_path / "q.png").exists()
