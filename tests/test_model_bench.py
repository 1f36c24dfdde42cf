# ---------------------------------------------------------------------------
# test_model_bench.py   model bench noise split, headers, gm of R_B
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model as bench  # noqa: E402

HEADER = """* ss_hot
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/rescap/res_high__cap_high.spice
.include /kit/rescap/res_high__cap_high__lin.spice
.option seed=1 reltol=1e-4
.temp 85
.param vdd=1.62
"""


# ---------------------------------------------------------------------------
# Noise split
# ---------------------------------------------------------------------------

def densities(common, own_a, own_b, a, b):
    """Printed noise voltages (1e6 V per A) for a known split."""
    outpa = abs(a) ** 2 * common + own_a
    outpb = abs(b) ** 2 * common + own_b
    difference = own_b + abs(b / a) ** 2 * own_a
    return {"mb_noise_outpa": 1e6 * outpa ** 0.5, "mb_noise_outpb": 1e6 * outpb ** 0.5,
            "mb_noise_difference": 1e6 * difference ** 0.5}


def test_noise_split_known_answer():
    a, b = 0.99 - 0.02j, 1.97 - 0.04j
    values = densities(common=4e-24, own_a=1e-24, own_b=2e-24, a=a, b=b)
    amp, at_in, at_outpa = bench.noise_split(values, {"a": a, "b": b})
    assert at_in == pytest.approx(2e-24, rel=1e-6)
    assert amp == pytest.approx(4e-24, rel=1e-6)
    assert at_outpa == pytest.approx(1e-24, rel=1e-6)


def test_noise_split_own_parts_in_both_orders():
    a, b = 1.0, 2.0
    _, low_in, high_outpa = bench.noise_split(densities(4e-24, 3e-24, 1e-24, a, b),
                                              {"a": a, "b": b})
    _, high_in, low_outpa = bench.noise_split(densities(4e-24, 1e-24, 3e-24, a, b),
                                              {"a": a, "b": b})
    assert low_in == pytest.approx(1e-24, rel=1e-6)
    assert high_in == pytest.approx(3e-24, rel=1e-6)
    assert high_outpa == pytest.approx(3e-24, rel=1e-6)
    assert low_outpa == pytest.approx(1e-24, rel=1e-6)


def test_noise_split_rejects_inconsistent_densities():
    values = {"mb_noise_outpa": 1.0, "mb_noise_outpb": 1.0, "mb_noise_difference": 10.0}
    with pytest.raises(bench.BenchError):
        bench.noise_split(values, {"a": 1.0, "b": 2.0})


def test_noise_split_missing_density_fails():
    with pytest.raises(KeyError):
        bench.noise_split({"mb_noise_outpa": 1.0}, {"a": 1.0, "b": 2.0})


# ---------------------------------------------------------------------------
# Corner headers
# ---------------------------------------------------------------------------

def test_variant_header_swaps_res_cap_temp_vdd():
    text = bench.variant_header(HEADER, "low", "low", -40, 1.98)
    assert "parameters_res_low.spice" in text
    assert "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text
    assert "rescap/res_low__cap_low__lin.spice" in text
    assert ".temp -40\n" in text
    assert ".param vdd=1.98\n" in text
    assert "parameters_fet_ss.spice" in text
    assert "high" not in text


def test_header_corner_reads_res_and_cap():
    assert bench.header_corner(HEADER) == ("high", "high")
    typical = HEADER.replace("res_high.", "res_nom.").replace("cap_high.", "cap_nom.")
    assert bench.header_corner(typical) == ("typical", "typical")


def test_variant_header_without_temperature_fails():
    with pytest.raises(bench.BenchError):
        bench.variant_header(HEADER.replace(".temp 85\n", ""), "high", "high", 85, 1.62)


# ---------------------------------------------------------------------------
# gm of the bias core's 1x side times R_B
# ---------------------------------------------------------------------------

def stack_plan(count):
    return ([[{"path": f"xbias.xmn1{letter}1"}, {"path": f"xbias.xmn1{letter}2"}]
             for letter in "abc"[:count]], [], "nrb")


def stack_values(count, upper, lower, rb_v=0.05, rb_i=1e-7):
    values = {"mb_rb_v": rb_v, "mb_rb_i": rb_i}
    for index in range(count):
        for position, (gm, gds, gmbs) in enumerate((upper, lower)):
            values[f"mb_gm{index}_{position}_gm"] = gm
            values[f"mb_gm{index}_{position}_gds"] = gds
            values[f"mb_gm{index}_{position}_gmbs"] = gmbs
    return values


def test_gm_rb_of_stacks_known_answer():
    # Lower device with a tiny gds holds the stack's current: gm is the lower one's.
    values = stack_values(3, upper=(10e-6, 1e-9, 2e-6), lower=(5e-6, 1e-12, 0.0))
    assert bench.gm_rb_value(stack_plan(3), values) == pytest.approx(3 * 5e-6 * 5e5, rel=1e-4)


def test_gm_rb_stiff_lower_device():
    # A lower device with a huge drain conductance grounds the upper one's
    # source, so the stack's gm is the upper one's.
    values = stack_values(1, upper=(8e-6, 1e-8, 2e-6), lower=(1e-6, 1.0, 0.0))
    assert bench.gm_rb_value(stack_plan(1), values) == pytest.approx(8e-6 * 5e5, rel=1e-4)


def test_gm_rb_triode_lower_device():
    # Lower device in triode: gm 2 uS, gds 30 uS, upper saturated.
    gm1, gds1, gmb1, gm2, gds2 = 8e-6, 1e-8, 2e-6, 2e-6, 3e-5
    big = gm1 + gmb1 + gds1
    expected = (gm1 * gds2 + big * gm2) / (gds2 + big) * 5e5
    values = stack_values(1, upper=(gm1, gds1, gmb1), lower=(gm2, gds2, 0.0))
    assert bench.gm_rb_value(stack_plan(1), values) == pytest.approx(expected, rel=1e-12)
    assert 0.5 * gm1 * 5e5 < expected < gm1 * 5e5


def test_gm_rb_negative_resistance_fails():
    values = stack_values(1, upper=(8e-6, 8e-8, 0.0), lower=(8e-6, 8e-8, 0.0), rb_v=-0.05)
    with pytest.raises(bench.BenchError):
        bench.gm_rb_value(stack_plan(1), values)


# ---------------------------------------------------------------------------
# Nodes for the held deck's nodesets
# ---------------------------------------------------------------------------

BLOCK_NETLIST = """.subckt pisplit_core amp outpa in vss
XM1 amp amp mid vss sky130_fd_pr__nfet_01v8 L=6 W=1.65
XR1 mid vss string sky130_fd_pr__res_high_po L=4.7 W=0.69
.ends
.subckt pisplit_qtrim in outpa set vss
XS1 in set leg vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""


def test_mos_nodes_take_mos_nets_only():
    nodes = bench.mos_nodes(BLOCK_NETLIST, [("pisplit_core", "xcore")])
    assert nodes == {"xcore.amp", "xcore.mid", "xcore.vss"}


def test_mos_nodes_word_block_on_request():
    nodes = bench.mos_nodes(BLOCK_NETLIST, [("pisplit_core", "xcore"), bench.WORD_BLOCK])
    assert "xqtrim.leg" in nodes and "xqtrim.set" in nodes
    assert "xcore.string" not in nodes


def test_r1_steps_kept_for_bias_and_follower():
    assert bench.steps_r1({"group": "bias"})
    assert bench.steps_r1({"group": "vref and vret"})
    assert not bench.steps_r1({"group": "core pair"})
    assert bench.spot_names("mb_d0", r1=False) == [
        name for name in bench.spot_names("mb_d0") if "_y_r1_" not in name]
