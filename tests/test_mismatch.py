# ---------------------------------------------------------------------------
# test_mismatch.py    threshold, resistor and MIM sigma from the kit
# ---------------------------------------------------------------------------

import math

import pytest

from pisplit.mismatch import mim_sigma, resistor_sigma, vth_sigma


def test_core_unit_threshold_sigma():
    # nfet_01v8, L 6 um, W 1.65 um: 3.356 mV um over 3.146 um, times the
    # kit's length, width and area terms (1.00267, 1.11348, 1.00466)
    assert vth_sigma("nfet_01v8", 6, 1.65) == pytest.approx(1.1963e-3, rel=1e-4)


def test_threshold_sigma_halves_with_four_times_the_area():
    assert vth_sigma("pfet_01v8", 8, 2) == pytest.approx(vth_sigma("pfet_01v8", 4, 1) / 2)
    assert vth_sigma("nfet_01v8_lvt", 2, 2) == pytest.approx(5.456e-3 / 2)


def test_threshold_sigma_by_model_in_both_orders():
    sizes = (4, 1.3)
    assert vth_sigma("pfet_01v8", *sizes) > vth_sigma("nfet_01v8", *sizes)
    assert vth_sigma("nfet_01v8", *sizes) < vth_sigma("nfet_01v8_lvt", *sizes)


def test_unknown_model_fails():
    with pytest.raises(ValueError, match="nokit"):
        vth_sigma("nokit_nfet", 1, 1)


def test_resistor_unit_sigma():
    sigma, body = resistor_sigma(0.69, 4.7)
    body_ohm = 325.0 * 4.947 / 0.689
    head_ohm = 345.8 / 0.8448
    expected = math.hypot(body_ohm * 2.06e-2 / math.sqrt(0.689 * 4.947),
                          head_ohm * 6.3e-2 / math.sqrt(0.8448)) / (body_ohm + head_ohm)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert body == pytest.approx(body_ohm / (body_ohm + head_ohm), rel=1e-9)
    assert 0.8 < body < 0.9


def test_longer_resistor_matches_better():
    assert resistor_sigma(0.69, 9.4)[0] < resistor_sigma(0.69, 4.7)[0]


def test_mim_unit_sigma():
    assert mim_sigma(3.52, 3.52) == pytest.approx(4.7e-3 / 3.52, rel=1e-12)
