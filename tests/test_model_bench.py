# ---------------------------------------------------------------------------
# test_model_bench.py   model bench noise split, headers, R1 word, decks
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest
from test_model import make_corner

from pisplit.model import at_qcode, fit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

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
.subckt pisplit_r1 p m vdd vss qtrim0
XRW01 p word0 vss sky130_fd_pr__res_high_po W=0.69 L=4.7
XMS0 p short0 word0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=16
XMIN0 short0 qtrim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
"""


def test_mos_nodes_take_mos_nets_only():
    nodes = bench.mos_nodes(BLOCK_NETLIST, [("pisplit_core", "xcore")])
    assert nodes == {"xcore.amp", "xcore.mid", "xcore.vss"}


def test_nodesets_leave_out_the_q_word():
    wanted = bench.mos_nodes(BLOCK_NETLIST, [("pisplit_core", "xcore"), ("pisplit_r1", "xr1")])
    assert {"xr1.word0", "xr1.short0", "xcore.mid"} <= wanted
    printed = ["amp", "vret", "r1", "qtrim0", "qtrim4", "xcore.mid", "xcore.string",
               "xr1.word0", "xr1.short0", "xr1.rf_1"]
    assert [name for name in printed if bench.nodeset_kept(name, wanted)] == [
        "amp", "vret", "r1", "xcore.mid"]


def test_r1_steps_kept_for_bias_and_follower():
    assert bench.steps_r1({"group": "bias"})
    assert bench.steps_r1({"group": "vref and vret"})
    assert bench.steps_r1({"group": "R1"})
    assert not bench.steps_r1({"group": "core pair"})
    assert bench.spot_names("mb_d0", r1=False) == [
        name for name in bench.spot_names("mb_d0") if "_y_r1_" not in name]


# ---------------------------------------------------------------------------
# R1 and its Q word
# ---------------------------------------------------------------------------

READ_NETLIST = """.subckt pisplit_bias vdd vss vbp vcasp
XMN1A1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2
.ends
.subckt pisplit_sources vdd vss vbp
XMPAMP amp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2
.ends
.subckt pisplit_core amp vss
XM1 amp amp mid vss sky130_fd_pr__nfet_01v8 L=6 W=1.65
.ends
.subckt pisplit_r1 p m vdd vss qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
XRF1 rf_1 p vss sky130_fd_pr__res_high_po W=0.69 L=4.7 mult=1 m=1
XRF2 word0 rf_1 vss sky130_fd_pr__res_high_po W=0.69 L=4.7 mult=1 m=1
XRW01 rw0_1 word0 vss sky130_fd_pr__res_high_po W=0.69 L=4.7 mult=1 m=1
XRW0H1 word1 rw0_1 vss sky130_fd_pr__res_high_po W=0.69 L=4.7 mult=1 m=1
XRW0H2 word1 rw0_1 vss sky130_fd_pr__res_high_po W=0.69 L=4.7 mult=1 m=1
XRW11 rw1_1 word1 vss sky130_fd_pr__res_high_po W=0.69 L=4.7 mult=1 m=1
XRW12 word2 rw1_1 vss sky130_fd_pr__res_high_po W=0.69 L=4.7 mult=1 m=1
XRW21 word3 word2 vss sky130_fd_pr__res_high_po W=0.69 L=4.7 mult=1 m=1
XRW41 m word4 vss sky130_fd_pr__res_high_po W=0.69 L=4.7 mult=1 m=1
XMS1 word1 short1 word2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=16
.ends
"""


@pytest.mark.parametrize("path, shorted", [
    ("xr1.xrw11", False), ("xr1.xrw412", False), ("xr1.xrw01", True),
    ("xr1.xrw0h2", True), ("xr1.xrw36", True), ("xr1.xrw22", True),
    ("xr1.xrf7", False), ("xcore.xrw01", False)])
def test_word_groups_shorted_at_the_reference_q_code(path, shorted):
    # Q code 18 is 10010: the groups of bits 0, 2 and 3 are shorted
    assert bench.Q_REFERENCE == 18
    assert bench.shorted(path) is shorted


def test_r1_units_at_the_reference_q_code():
    devices, resistors, _ = bench.read_blocks(READ_NETLIST)
    assert [unit["path"] for unit in resistors["R1"]] == [
        "xr1.xrf1", "xr1.xrf2", "xr1.xrw11", "xr1.xrw12", "xr1.xrw41"]
    assert {device["path"]: device["group"] for device in devices
            if device["path"].startswith("xr1.")} == {"xr1.xms1": "R1"}


def test_r1_block_missing_fails():
    text = READ_NETLIST[:READ_NETLIST.index(".subckt pisplit_r1")]
    with pytest.raises(bench.BenchError, match="pisplit_r1 is not in"):
        bench.read_blocks(text)


@pytest.mark.parametrize("qcode, levels", [(18, ["0", "1.8", "0", "0", "1.8"]),
                                           (13, ["1.8", "0", "1.8", "1.8", "0"])])
def test_qword_lines_set_each_bit(qcode, levels):
    assert bench.qword_lines(qcode, 1.8) == [
        f"alter @v.xqword.vqtrim{bit}[dc] = {level}" for bit, level in enumerate(levels)]


def test_qword_runs_drive_r1_at_every_q_code():
    lines, names = bench.qword_runs(1.62)
    assert lines[:3] == ["alter @vsig[acmag] = 0", "alter @vholdin[acmag] = 0",
                         "alter @vr1[acmag] = 1"]
    assert sum(line == "ac lin 1 100000 100000" for line in lines) == 32
    assert "let mb_q31_y_r = real(-i(vr1))" in lines
    assert lines[-5:] == bench.qword_lines(18, 1.62)
    assert names[:2] == ["mb_q0_y_r", "mb_q0_y_i"] and len(names) == 64


def test_qword_entry_known_answer():
    values = {}
    for qcode in range(32):
        values[f"mb_q{qcode}_y_r"] = 1 / (1e3 * (96 + 1.5 * qcode))
        values[f"mb_q{qcode}_y_i"] = 1e-9 * qcode
    entry = bench.qword_entry(values)
    assert entry["codes"] == list(range(32)) and entry["freq_hz"] == 100e3
    assert entry["y"][31] == [values["mb_q31_y_r"], 31e-9]
    assert entry["y"][0] == [values["mb_q0_y_r"], 0.0]

    # the model reads it as R1 against the Q code
    corner = make_corner(r1=123e3)
    corner["r1"]["qword"] = entry
    section = fit(corner)
    ratio = (1 / complex(*entry["y"][31])).real / (1 / complex(*entry["y"][18])).real
    assert at_qcode(section, 31).r1 == pytest.approx(section.r1 * ratio, rel=1e-12)
    assert ratio == pytest.approx(142.5 / 123, rel=1e-3)


def test_qword_entry_missing_code_fails():
    values = {f"mb_q{qcode}_y_{part}": 1e-6 for qcode in range(31) for part in "ri"}
    with pytest.raises(KeyError):
        bench.qword_entry(values)


# ---------------------------------------------------------------------------
# Decks against the top level
# ---------------------------------------------------------------------------

def instance(text, name):
    """Nets and cell of one instance line, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    line = re.search(rf"^{name}\s.*$", text, re.M)
    assert line is not None, name
    words = [word for word in line.group(0).split() if "=" not in word]
    return words[1:-1], words[-1]


@pytest.mark.parametrize("deck", ["LEVELS", "HELD"])
@pytest.mark.parametrize("name", ["xbias", "xsources", "xcore", "xr1"])
def test_decks_wire_the_blocks_as_the_top_level(deck, name):
    top_nets, top_cell = instance((ROOT / "spice" / "pisplit.spice").read_text(), name)
    nets, cell = instance(getattr(bench, deck), name)
    assert cell == top_cell
    assert len(nets) == len(top_nets)


@pytest.mark.parametrize("deck, stem", [("LEVELS", "q"), ("HELD", "qtrim")])
def test_decks_drive_r1_word_msb_first(deck, stem):
    text = getattr(bench, deck)
    r1_nets, _ = instance(text, "xr1")
    word_nets, cell = instance(text, "xqword")
    pins = [f"{stem}{bit}" for bit in (4, 3, 2, 1, 0)]
    assert r1_nets[2:] == ["vdd", "0"] + pins
    assert (word_nets, cell) == (pins + ["0"], "pisplit_qword")
    assert "tailref" not in text and "pisplit_qtrim" not in text
    assert "code={qcode}" in text
