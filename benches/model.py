#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py            block simulations, corner file and model check
# ---------------------------------------------------------------------------

import cmath
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import fields
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisplit.measure import code_spread  # noqa: E402
from pisplit.mismatch import mim_sigma, resistor_sigma, vth_sigma  # noqa: E402
from pisplit.section import (QCODES, Q_REFERENCE, SOURCE_CAP_FF,  # noqa: E402
                             SOURCE_RES_MOHM, centre)
from pisplit.spice import SPICEINIT, SpiceError, read_wrdata, run_ngspice  # noqa: E402

FORMAT = "pisplit-corner-2"
CODES = range(32)
MISMATCH_CODES = (0, 31)
SPOT_HZ = 100e3
TARGET_HZ = 100e3
TARGET_Q = 4.0
SPREAD_DRAWS = 200
TEST_RES = 10e6             # test source at amp, and the amp_dc sweep source
DC_POINTS = 33
DC_SPAN = 0.8               # amp_dc sweep, in IBIAS either way
IN_SPAN = 0.25              # in_dc sweep, V either way of the level of in
THD_PEAK = 0.4              # OUTPA peak for the distortion figure, in IBIAS


# One AC grid for every frequency-dependent entry, swept in one run for
# each drive so that the operating point is solved once for each
GRID_SWEEP = "ac dec 40 1k 500k"

# Leaf blocks of the core and R1, and the instance that holds each
BLOCKS = [("pisplit_bias", "xbias"), ("pisplit_sources", "xsources"),
          ("pisplit_core", "xcore"), ("pisplit_r1", "xr1")]

# Mismatch groups of schematic devices, first match wins
GROUPS = [
    (r"xcore\.", "core pair"),
    (r"xbias\.xmn1", "bias core 1x"),
    (r"xbias\.xmn2", "bias core 2x"),
    (r"xbias\.xmp[12]", "bias pMOS"),
    (r"xbias\.(xmc|xmnc|xmw|xmnw)", "bias cascodes"),
    (r"xbias\.xms", "start-up"),
    (r"xbias\.xrb", "R_B"),
    (r"xbias\.xrc", "level resistors"),
    (r"xsources\.xm[pc]amp", "amp source"),
    (r"xsources\.xm[pc]pb", "OUTPB sources"),
    (r"xsources\.xm[pc]pa", "OUTPA sources"),
    (r"xsources\.xm[pc]m\d", "OUTM sources"),
    (r"xsources\.(xm[pc]t\d|xmt[cb])", "tail"),
    (r"xsources\.(xmpr|xmr|xmcl|xmcv|xmpf|xmcf|xmf)", "vref and vret"),
    (r"xsources\.xr[sxm]", "level resistors"),
    (r"xr1\.", "R1"),
]

# An extracted block has flat devices (X0, X1, ...) with no schematic name,
# so its devices are grouped by block alone.
EXTRACTED_GROUPS = {"xcore": "core pair", "xbias": "bias", "xr1": "R1"}

MOS_MODELS = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8")
LEVEL_NAMES = ("in_v", "outpa_v", "outm_v", "amp_v", "ibias")
DELTA_KEYS = ("y_amp", "b", "a", "y_in", "y_r1")


class BenchError(RuntimeError):
    """The bench cannot produce a trustworthy figure."""


# ---------------------------------------------------------------------------
# Block netlists
# ---------------------------------------------------------------------------

def subcircuits(text):
    """Return {name: [device lines]} with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        fields_ = line.split()
        if not fields_:
            continue
        keyword = fields_[0].lower()
        if keyword == ".subckt":
            current = fields_[1]
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and not line.startswith("*"):
            cells[current].append(line)
    return cells


def _size(line, key):
    match = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", line, re.I)
    if match is None:
        raise BenchError(f"no {key} on device line: {line[:100]!r}")
    return float(match.group(1))


def group_of(path, instance, schematic):
    if not schematic:
        return EXTRACTED_GROUPS.get(instance, "other")
    for pattern, name in GROUPS:
        if re.match(pattern, path):
            return name
    return "other"


def mos_model(line):
    """The kit MOS model that a device line instantiates, or None."""
    return next((model for model in MOS_MODELS
                 if re.search(rf"\bsky130_fd_pr__{model}\b", line)), None)


def shorted(path):
    """Whether a resistor is in a Q word group that the word's switch
    shorts at the reference Q code, where it carries no signal."""
    match = re.match(r"xr1\.xrw(\d)", path)
    return match is not None and not Q_REFERENCE >> int(match.group(1)) & 1


def read_blocks(netlist_text):
    """MOS devices and resistor groups of the core's and R1's blocks.

    Returns (devices, resistors, schematic) where devices holds dicts with
    path, model, sigma, group, nets and name, resistors maps a group to its
    units, and schematic maps each instance to True when its block has
    schematic device names.
    """
    cells = subcircuits(netlist_text)
    devices, resistors, schematic = [], {}, {}
    for cell, instance in BLOCKS:
        if cell not in cells:
            raise BenchError(f"{cell} is not in the sign-off netlist")
        lines = cells[cell]
        if not lines:
            raise BenchError(f"{cell} holds no devices")
        names = [line.split()[0] for line in lines if line[0] in "xX"]
        schematic[instance] = not all(re.fullmatch(r"X\d+", name, re.I) for name in names)
        for line in lines:
            words = line.split()
            name = words[0]
            path = f"{instance}.{name.lower()}"
            model = mos_model(line)
            if model is not None:
                # a dummy, with drain, gate and source on one net, carries
                # no current and moves nothing
                if len(set(net.lower() for net in words[1:4])) == 1:
                    continue
                length, width = _size(line, "l"), _size(line, "w")
                devices.append({
                    "path": path, "name": name, "model": model,
                    "nets": [net.lower() for net in words[1:5]],
                    "sigma": vth_sigma(model, length, width),
                    "group": group_of(path, instance, schematic[instance])})
            elif "sky130_fd_pr__res_high_po" in line:
                if shorted(path):
                    continue
                # an extracted unit is the kit's fixed-width wrapper
                # (res_high_po_0p69), with its width in the name and the
                # resistor one level down
                sized = re.search(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)\b", line)
                width = (float(f"{sized.group(1)}.{sized.group(2)}") if sized
                         else _size(line, "w"))
                group = group_of(path, instance, schematic[instance])
                resistors.setdefault(group, []).append(
                    {"path": f"{path}.x0" if sized else path, "width": width,
                     "length": _size(line, "l")})
    if not devices:
        raise BenchError("no MOS device found in the block netlists")
    return devices, resistors, schematic


def wiring(pisplit_text):
    """The top level's estimated wire loads on in and amp, in farads."""
    loads = {}
    for node, key in (("in", "in_f"), ("amp", "amp_f")):
        match = re.search(rf"^c\w*\s+{node}\s+vss\s+([0-9.]+)f\s*$", pisplit_text,
                          re.I | re.M)
        if match is None:
            raise BenchError(f"no wire load on {node} in the top level")
        loads[key] = float(match.group(1)) * 1e-15
    return loads


# ---------------------------------------------------------------------------
# Corner headers
# ---------------------------------------------------------------------------

KIT_NAMES = {"typical": "nom", "high": "high", "low": "low"}


def header_corner(text):
    """The res and cap corner of a header, as "typical", "high" or "low"."""
    found = {}
    for kind in ("res", "cap"):
        match = re.search(rf"parameters_{kind}_(nom|high|low)\.spice", text)
        if match is None:
            raise BenchError(f"the corner header names no {kind} corner")
        found[kind] = {"nom": "typical"}.get(match.group(1), match.group(1))
    return found["res"], found["cap"]


def variant_header(text, res, cap, temp, vdd):
    """The header with its res, cap, temperature and supply lines replaced."""
    rescap = "res_typical__cap_typical" if res == cap == "typical" else f"res_{res}__cap_{cap}"
    if "typical" in (res, cap) and res != cap:
        raise BenchError(f"the kit has no rescap file for res {res} with cap {cap}")
    swaps = [
        (r"parameters_res_\w+?\.spice", f"parameters_res_{KIT_NAMES[res]}.spice"),
        (r"parameters_cap_\w+?\.spice", f"parameters_cap_{KIT_NAMES[cap]}.spice"),
        (r"rescap/res_\w+?__cap_[a-z]+(?=(__lin)?\.spice)", f"rescap/{rescap}"),
        (r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}"),
        (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}"),
    ]
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count == 0:
            raise BenchError(f"the corner header has no line matching {pattern!r}")
    return text


# ---------------------------------------------------------------------------
# Printed results
# ---------------------------------------------------------------------------

PRINTED = re.compile(r"^(mb_\w+)\s*=\s*(\S+)\s*$", re.M)


def printed(log, expected):
    """The mb_ vectors that a run printed, each of them required."""
    values = {}
    for name, text in PRINTED.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {text}")
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError(f"{len(missing)} results missing from the run, "
                         f"first {missing[0]}")
    return values


def complex_pair(values, stem):
    return complex(values[f"{stem}_r"], values[f"{stem}_i"])


def complex_print(stem, expression):
    """Control lines that print a complex expression as stem_r and stem_i."""
    return [f"let {stem}_r = real({expression})",
            f"let {stem}_i = imag({expression})",
            f"print {stem}_r {stem}_i"]


def as_pair(value):
    return [float(value.real), float(value.imag)]


# ---------------------------------------------------------------------------
# Loaded levels
# ---------------------------------------------------------------------------

LEVELS = """* model bench, loaded core levels
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
.option method=gear

* Loaded copy, as in the section: OUTPB into R1, OUTPA and OUTM into loads
xbias    vdd 0 vbp vcasp pisplit_bias
xsources vdd 0 vbp vcasp ampsrc in outpa outm tail vref vret vcasn pisplit_sources
xcore    amp outpa in outm vref tail 0 vcasn xa xb pisplit_core
xqword   q4 q3 q2 q1 q0 0 pisplit_qword code={qcode} level={{vdd}}
xr1      in vret vdd 0 q4 q3 q2 q1 q0 pisplit_r1
vdd      vdd 0 {{vdd}}
vampsrc  ampsrc amp 0
vpa      outpa pa 0
xlpa     pa 0 pisplit_load
vm       outm m 0
xlm1     m 0 pisplit_load
xlm2     m 0 pisplit_load

.nodeset v(xbias.vbn)=0.8 v(vbp)=0.45 v(vcasp)=0.25 v(xbias.ncas)=0.85 v(xbias.kick)=0

.control
set num_threads=1
set numdgt=15
save v(in) v(outpa) v(outm) v(amp) i(vampsrc) {node_saves}
tran 100n 200u 0 1u
{node_meas}
meas tran mb_ibias avg i(vampsrc) from=150u to=200u
meas tran mb_in_v avg v(in) from=150u to=200u
meas tran mb_outpa_v avg v(outpa) from=150u to=200u
meas tran mb_outm_v avg v(outm) from=150u to=200u
meas tran mb_amp_v avg v(amp) from=150u to=200u
print mb_in_v mb_outpa_v mb_outm_v mb_amp_v mb_ibias
.endc
.end
"""


# Bias and level nodes whose settled voltages start the held deck's Newton
# iterations. From the fixed working-state guess alone, each operating point
# at ss_cold fell back to gmin stepping and took about ten times as long.
STATE_NODES = ("xbias.vbn", "vbp", "vcasp", "xbias.ncas", "xbias.kick", "tail", "vref", "vret",
               "amp")


def state_name(node):
    return "mb_node_" + node.replace(".", "_")


def settle(header, netlist, workdir, tag):
    node_saves = " ".join(f"v({node})" for node in STATE_NODES)
    node_meas = "\n".join(f"meas tran {state_name(node)} avg v({node}) from=150u to=200u\n"
                          f"print {state_name(node)}" for node in STATE_NODES)
    deck = LEVELS.format(header=header, netlist=netlist, root=ROOT, qcode=Q_REFERENCE,
                         node_saves=node_saves, node_meas=node_meas)
    log = run_ngspice(deck, workdir, f"levels_{tag}")
    names = [f"mb_{name}" for name in LEVEL_NAMES] + [state_name(node) for node in STATE_NODES]
    values = printed(log, names)
    levels = {name: values[f"mb_{name}"] for name in LEVEL_NAMES}
    levels["nodesets"] = " ".join(f"v({node})={values[state_name(node)]:.6f}"
                                  for node in STATE_NODES)
    return levels


# ---------------------------------------------------------------------------
# Core block and R1, outputs held
# ---------------------------------------------------------------------------

HELD = """* model bench, core block with OUTPB and OUTPA held
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
.option method=gear

* KLU breaks .noise, so this deck runs on the sparse solver. Newton needs
* more than its default 100 iterations from the nodesets at -40 C, and each
* AC run would otherwise fall back to gmin stepping, three times as slow.
.option sparse itl1=400

* Bias, sources and core, OUTPB (in) and OUTPA on DC sources at the loaded
* copy's levels, OUTM on its two loads
xbias    vdd 0 vbp vcasp pisplit_bias
xsources vdd 0 vbp vcasp ampsrc in outpa outm tail vref vret vcasn pisplit_sources
xcore    amp outpa in outm vref tail 0 vcasn xa xb pisplit_core
vdd      vdd 0 {{vdd}}
vampsrc  ampsrc amp 0
vholdin  in 0 dc {in_v} ac 0
vholdpa  outpa 0 dc {outpa_v} ac 0
xlm1     outm 0 pisplit_load
xlm2     outm 0 pisplit_load

* R1 on a held node of its own, far end on the follower's vret. The Q word
* sits at the grid's code, and each Q code is set in place for R1's table.
vr1      r1 0 dc {in_v} ac 0
xr1      r1 vret vdd 0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit_r1
xqword   qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code={qcode} level={{vdd}}

* Test current into amp from a 10 Mohm source, DC blocked. The source is
* noiseless so that .noise shows the block alone.
vsig     sig 0 dc 0 ac 1
csig     sig sigc 100p
rsig     sigc sigr {test_res:g} noisy=0
vtest    sigr amp 0

* DC current into amp for the amp_dc sweep. The path is open (1e15 ohm)
* until the sweep, so that it does not load amp in the AC runs.
vext     ext 0 dc {amp_v}
rext     ext extr 1e15 noisy=0
vextm    extr amp 0

* Noise outputs: OUTPA's current, OUTPB's, and OUTPB's less B/A times OUTPA's
hpa      npa 0 vholdpa 1e6
hpo      npo 0 vholdin 1e6
hpb      npb nsum vholdin 1e6
hpk      nsum 0 vholdpa -2e6

.nodeset {nodesets}

.control
set num_threads=1
set numdgt=15
{control}
.endc
.end
"""


def drive(source):
    """Control lines that put the AC drive on one source alone."""
    lines = []
    for name in ("vsig", "vholdin", "vr1"):
        lines.append(f"alter @{name}[acmag] = {1 if name == source else 0}")
    return lines


def spot_runs(stem, freq, r1=True):
    """Three AC runs at one frequency: test current into amp, drive on in,
    drive on R1, the last left out where r1 is false. Prints
    stem_<quantity>_r and _i for every key run."""
    lines = drive("vsig")
    lines += [f"ac lin 1 {freq:.9g} {freq:.9g}"]
    lines += complex_print(f"{stem}_y_amp", "i(vtest) / v(amp)")
    lines += complex_print(f"{stem}_b", "i(vholdin) / i(vtest)")
    lines += complex_print(f"{stem}_a", "i(vholdpa) / i(vtest)")
    lines += ["destroy all"]
    lines += drive("vholdin")
    lines += [f"ac lin 1 {freq:.9g} {freq:.9g}"]
    lines += complex_print(f"{stem}_y_in", "-i(vholdin)")
    lines += ["destroy all"]
    if r1:
        lines += drive("vr1")
        lines += [f"ac lin 1 {freq:.9g} {freq:.9g}"]
        lines += complex_print(f"{stem}_y_r1", "-i(vr1)")
        lines += ["destroy all"]
    return lines


def grid_runs(tag):
    """Three AC sweeps over the grid, one for each drive, into wrdata files."""
    lines = drive("vsig") + [GRID_SWEEP,
                             "let grid_y_amp = i(vtest) / v(amp)",
                             "let grid_b = i(vholdin) / i(vtest)",
                             "let grid_a = i(vholdpa) / i(vtest)",
                             f"wrdata grid_amp_{tag}.txt grid_y_amp grid_b grid_a",
                             "destroy all"]
    lines += drive("vholdin") + [GRID_SWEEP, "let grid_y_in = -i(vholdin)",
                                 f"wrdata grid_in_{tag}.txt grid_y_in", "destroy all"]
    lines += drive("vr1") + [GRID_SWEEP, "let grid_y_r1 = -i(vr1)",
                             f"wrdata grid_r1_{tag}.txt grid_y_r1", "destroy all"]
    return lines


def read_grid(workdir, tag):
    """The grid's frequencies and the five admittances and gains on it."""
    freq, y_amp, b, a = read_wrdata(Path(workdir) / f"grid_amp_{tag}.txt", 3,
                                    complex_data=True)
    grid = {"y_amp": y_amp, "b": b, "a": a}
    for key, name in (("y_in", "in"), ("y_r1", "r1")):
        other, grid[key] = read_wrdata(Path(workdir) / f"grid_{name}_{tag}.txt", 1,
                                       complex_data=True)
        if not np.array_equal(other, freq):
            raise BenchError(f"the {name} sweep's grid differs from the amp sweep's")
    freq = freq.real
    if freq.size < 50 or not math.isclose(freq[0], 1e3, rel_tol=1e-9):
        raise BenchError(f"the grid has {freq.size} points from {freq[0]:g} Hz")
    return freq, grid


def spot_names(stem, r1=True):
    return [f"{stem}_{key}_{part}" for key in DELTA_KEYS for part in "ri"
            if r1 or key != "y_r1"]


# R1's far end is vret, so R1's admittance moves with the follower and,
# through IBIAS, with the bias (up to 4e-4 of its value a sigma). The
# other devices move it by under 1e-8 (model bench at tt), so their steps
# leave that run out and their y_r1 step is zero.
NO_R1_GROUPS = ("core pair", "tail", "amp source", "OUTPB sources", "OUTPA sources",
                "OUTM sources", "other")


def steps_r1(device):
    return device["group"] not in NO_R1_GROUPS


def gm_rb_plan(devices):
    """The bias core's 1x composite and R_B's node, from the schematic names.

    The 1x device is made of stacks (XMN1A1 over XMN1A2, and so on) in
    parallel. Returns (stacks, rb_devices, rb_net), or None when the bias
    has no schematic names.
    """
    bias = [d for d in devices if d["path"].startswith("xbias.")]
    one = [d for d in bias if re.fullmatch(r"xbias\.xmn1[a-z]\d", d["path"])]
    if not one:
        return None
    stacks = {}
    for device in one:
        stacks.setdefault(device["path"][:-1], []).append(device)
    ordered = []
    for key in sorted(stacks):
        members = sorted(stacks[key], key=lambda d: d["path"])
        # drain of the stack first: the member whose drain is the gate net
        members.sort(key=lambda d: d["nets"][0] != d["nets"][1])
        ordered.append(members)
    # R_B's top node is the source of the 2x side's bottom devices
    two = [d for d in bias if re.fullmatch(r"xbias\.xmn2[a-z]\d", d["path"])]
    sources = {d["nets"][2] for d in two} - {"vss"}
    rb_nets = sources - {d["nets"][0] for d in two}
    rb_devices = [d for d in two if d["nets"][2] in rb_nets]
    if len(rb_nets) != 1 or not rb_devices:
        raise BenchError(f"R_B's node is not clear from the 2x side: {sorted(sources)}")
    return ordered, rb_devices, rb_nets.pop()


def handle(device, parameter):
    return f"@m.{device['path']}.msky130_fd_pr__{device['model']}[{parameter}]"


def gm_rb_lines(plan):
    stacks, rb_devices, rb_net = plan
    lines = []
    for index, members in enumerate(stacks):
        for position, device in enumerate(members):
            for parameter in ("gm", "gds", "gmbs"):
                lines.append(f"let mb_gm{index}_{position}_{parameter} = "
                             f"{handle(device, parameter)}")
                lines.append(f"print mb_gm{index}_{position}_{parameter}")
    current = " + ".join(handle(device, "id") for device in rb_devices)
    lines += [f"let mb_rb_i = {current}", f"let mb_rb_v = v(xbias.{rb_net})",
              "print mb_rb_i mb_rb_v"]
    return lines


def gm_rb_value(plan, values):
    """gm of the 1x composite (parallel stacks of series devices) times R_B."""
    stacks, _, _ = plan
    total = 0.0
    for index, members in enumerate(stacks):
        get = lambda position, parameter: values[f"mb_gm{index}_{position}_{parameter}"]  # noqa: E731
        if len(members) == 1:
            total += get(0, "gm")
            continue
        if len(members) != 2:
            raise BenchError("a 1x stack of more than two devices is not handled")
        # Upper device over a lower one, drain held: the lower one's drain
        # conductance degenerates the upper one's source.
        upper_g = get(0, "gm") + get(0, "gmbs") + get(0, "gds")
        lower_gm, lower_gds = get(1, "gm"), get(1, "gds")
        total += (get(0, "gm") * lower_gds + upper_g * lower_gm) / (lower_gds + upper_g)
    resistance = values["mb_rb_v"] / values["mb_rb_i"]
    if not resistance > 0:
        raise BenchError(f"R_B reads {resistance} ohm")
    return total * resistance


def gm_rb_names(plan):
    stacks, _, _ = plan
    names = ["mb_rb_i", "mb_rb_v"]
    for index, members in enumerate(stacks):
        names += [f"mb_gm{index}_{position}_{parameter}"
                  for position in range(len(members)) for parameter in ("gm", "gds", "gmbs")]
    return names


def resistor_handles(units):
    return [f"@r.{unit['path']}.rbody[resistance]" for unit in units]


def qword_lines(qcode, vdd):
    return [f"alter @v.xqword.vqtrim{bit}[dc] = {vdd if qcode >> bit & 1 else 0:g}"
            for bit in range(5)]


def qword_runs(vdd):
    """R1's admittance at every Q code, at SPOT_HZ, the word left at the
    reference code after."""
    lines, names = drive("vr1"), []
    for qcode in range(QCODES):
        stem = f"mb_q{qcode}_y"
        lines += qword_lines(qcode, vdd)
        lines += [f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}"]
        lines += complex_print(stem, "-i(vr1)")
        lines += ["destroy all"]
        names += [f"{stem}_r", f"{stem}_i"]
    lines += qword_lines(Q_REFERENCE, vdd)
    return lines, names


def qword_entry(values):
    return {"freq_hz": SPOT_HZ, "codes": list(range(QCODES)),
            "y": [as_pair(complex_pair(values, f"mb_q{qcode}_y")) for qcode in range(QCODES)]}


def mos_nodes(netlist_text, blocks):
    """Hierarchical names of the nets inside the given blocks that a MOS
    device touches; ports come back under their block's name too and are
    dropped where the run does not print them."""
    cells = subcircuits(netlist_text)
    nodes = set()
    for cell, instance in blocks:
        for line in cells.get(cell, []):
            if mos_model(line) is not None:
                nodes.update(f"{instance}.{net.lower()}" for net in line.split()[1:5])
    return nodes


# The held deck sets the Q code in place, so the word's gates and switch
# nodes go without nodesets: a nodeset at the wrong rail sent every AC run
# at another code into gmin stepping at -40 C.
WORD_NETS = re.compile(r"qtrim\d|xr1\.(short|word)\d")


def nodeset_kept(name, wanted):
    """Whether the held deck nodesets a node that its operating point
    printed: any top-level node and any block net in wanted, less the Q
    word's nets."""
    if WORD_NETS.fullmatch(name):
        return False
    return name in wanted if "." in name else True


def held_nodesets(header, netlist, levels, workdir, tag):
    """Nodesets on the held deck's own operating point, every top-level
    node and every block net on a MOS terminal less the Q word's.

    Each of the held deck's several hundred AC runs solves its operating
    point afresh. From these nodesets Newton needs about 7 iterations in
    place of about 60. Resistor-string nodes are left out, because each
    nodeset adds a row scan to every held iteration and the strings are
    linear.
    """
    deck = HELD.format(header=header, netlist=netlist, root=ROOT, control="op\nprint all",
                       test_res=TEST_RES, qcode=Q_REFERENCE, **levels)
    log = run_ngspice(deck, Path(workdir), f"held_op_{tag}")
    values = {}
    for name, text in re.findall(r"^([\w.#\[\]]+) = (\S+)$", log, re.M):
        if "#" in name:
            continue
        value = float(text)
        if not math.isfinite(value):
            raise BenchError(f"the held operating point has {name} = {text}")
        values[name] = value
    for node in ("amp", "in", "outpa", "tail", "vret"):
        if node not in values:
            raise BenchError(f"the held operating point printed no {node}")

    wanted = mos_nodes(Path(netlist).read_text(), BLOCKS)
    chosen = {name: value for name, value in values.items() if nodeset_kept(name, wanted)}
    if not any("." in name for name in chosen):
        raise BenchError("the held operating point printed no block node")
    pairs = [f"v({name})={value:.9g}" for name, value in sorted(chosen.items())]
    return "\n+ ".join(" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def held_control(levels, devices, resistors, plan, mismatch, amp_dc_file, tag, vdd,
                 in_dc_file):
    """The control section of the held deck, and the names it must print.

    Values that must outlive a destroyed plot are kept in the const plot,
    which every plot can read.
    """
    lines, names = [], []

    # Operating point
    lines += ["op", "let mb_ibias = i(vampsrc)", "let mb_amp_op = v(amp)",
              "let mb_tail_op = v(tail)", "print mb_ibias mb_amp_op mb_tail_op"]
    names += ["mb_ibias", "mb_amp_op", "mb_tail_op"]
    if plan is not None:
        lines += gm_rb_lines(plan)
        names += gm_rb_names(plan)
    lines += ["destroy all"]

    # Grid
    lines += grid_runs(tag)

    # Noise at 100 kHz. The third output subtracts OUTPA's current times
    # B over A from OUTPB's, which cancels the noise common to both.
    lines += drive("vsig")
    lines += [f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}",
              "let mb_k_sense = real(i(vholdin) / i(vholdpa))", "print mb_k_sense",
              "setplot const", "let keep_k = -1e6 * ac1.mb_k_sense", "destroy all",
              "alter @hpk[gain] = keep_k"]
    names += ["mb_k_sense"]
    for stem, node in (("outpa", "npa"), ("outpb", "npo"), ("difference", "npb")):
        lines += [f"noise v({node}) vsig lin 1 {SPOT_HZ:g} {SPOT_HZ:g}",
                  f"let mb_noise_{stem} = onoise_spectrum",
                  f"print mb_noise_{stem}", "destroy all"]
        names += [f"mb_noise_{stem}"]

    # One-sigma steps, one element at a time
    if mismatch:
        for index, device in enumerate(devices):
            target = handle(device, "delvto")
            lines += ["setplot const", f"let nominal = {target}",
                      f"let stepped = nominal + {device['sigma']:.6e}",
                      f"alter {target} = stepped"]
            lines += spot_runs(f"mb_d{index}", SPOT_HZ, r1=steps_r1(device))
            lines += [f"alter {target} = nominal"]
            names += spot_names(f"mb_d{index}", r1=steps_r1(device))
        for index, (group, units) in enumerate(sorted(resistors.items())):
            targets = resistor_handles(units)
            lines += ["setplot const"]
            for number, target in enumerate(targets):
                lines += [f"let body{number} = {target}",
                          f"let stepped{number} = body{number} * 1.01",
                          f"alter {target} = stepped{number}"]
            lines += spot_runs(f"mb_r{index}", SPOT_HZ)
            lines += [f"alter {target} = body{number}"
                      for number, target in enumerate(targets)]
            names += spot_names(f"mb_r{index}")
    lines += spot_runs("mb_n", SPOT_HZ)
    names += spot_names("mb_n")

    # R1 against the Q code
    extra, extra_names = qword_runs(vdd)
    lines += extra
    names += extra_names

    # Current into in against v(in), OUTPA held, with the amp source's path
    # still open
    step = 2 * IN_SPAN / (DC_POINTS - 1)
    low = round(levels["in_v"], 4) - IN_SPAN
    lines += ["destroy all",
              f"dc vholdin {low:.5f} {low + step * (DC_POINTS - 1):.5f} {step:.6f}",
              "let current_in = i(vholdin)", f"wrdata {in_dc_file} current_in"]

    # amp against an extra DC current, outputs held
    step = round(2 * DC_SPAN * levels["ibias"] * TEST_RES / (DC_POINTS - 1), 4)
    low = round(levels["amp_v"], 4) - step * (DC_POINTS - 1) / 2
    lines += ["destroy all", f"alter rext = {TEST_RES:g}",
              f"dc vext {low:.4f} {low + step * (DC_POINTS - 1):.4f} {step:.4f}",
              "let current = i(vextm)",
              f"wrdata {amp_dc_file} current v(amp)"]
    return "\n".join(lines), names


def noise_split(values, spot):
    """Equivalent noise densities at amp, at in and at OUTPA, in A^2/Hz.

    OUTPA and OUTPB carry a common noise current n entering at amp (as A n
    and B n) and each its own. The three densities measured (OUTPA, OUTPB,
    and OUTPB less B/A times OUTPA) give the common part, OUTPB's own,
    which is the noise at in, and OUTPA's own, which reaches OUTPA alone.
    """
    outpa, outpb, difference = ((values[f"mb_noise_{stem}"] / 1e6) ** 2
                                for stem in ("outpa", "outpb", "difference"))
    a, b = abs(spot["a"]), abs(spot["b"])
    ratio = (b / a) ** 2
    common = (outpb + ratio * outpa - difference) / (2 * b ** 2)
    own_in = outpb - b ** 2 * common
    own_outpa = outpa - a ** 2 * common
    if not (common > 0 and own_in > 0 and own_outpa > 0):
        raise BenchError(f"the noise does not split: common {common:.3g}, "
                         f"OUTPB's own {own_in:.3g}, OUTPA's own {own_outpa:.3g} A^2/Hz")
    return common, own_in, own_outpa


def core_block(header, netlist, levels, devices, resistors, plan, workdir, tag, mismatch,
               vdd):
    """Simulate the held core block and R1; return (core, r1, spot results)."""
    nodesets = held_nodesets(header, netlist, levels, workdir, tag)

    amp_dc_file = f"amp_dc_{tag}.txt"
    in_dc_file = f"in_dc_{tag}.txt"
    control, names = held_control(levels, devices, resistors, plan, mismatch, amp_dc_file,
                                  tag, vdd, in_dc_file)
    deck = HELD.format(header=header, netlist=netlist, root=ROOT, control=control,
                       test_res=TEST_RES, qcode=Q_REFERENCE,
                       **dict(levels, nodesets=nodesets))
    log = run_ngspice(deck, Path(workdir), f"core_{tag}")
    values = printed(log, names)

    freq, grid = read_grid(workdir, tag)
    current, amp = read_wrdata(Path(workdir) / amp_dc_file, 2)[1:]
    if current.size != DC_POINTS:
        raise BenchError(f"the amp_dc sweep has {current.size} points, not {DC_POINTS}")
    in_level, in_current = read_wrdata(Path(workdir) / in_dc_file, 1)
    if in_level.size != DC_POINTS:
        raise BenchError(f"the in_dc sweep has {in_level.size} points, not {DC_POINTS}")

    spot = {key: complex_pair(values, f"mb_n_{key}") for key in DELTA_KEYS}
    amp_noise, in_noise, outpa_noise = noise_split(values, spot)

    gm_rb = None if plan is None else gm_rb_value(plan, values)
    core = {
        "y_amp": [as_pair(value) for value in grid["y_amp"]],
        "b": [as_pair(value) for value in grid["b"]],
        "a": [as_pair(value) for value in grid["a"]],
        "y_in": [as_pair(value) for value in grid["y_in"]],
        "ibias_a": values["mb_ibias"],
        "in_v": levels["in_v"],
        "amp_v": values["mb_amp_op"],
        "gm_rb": gm_rb,
        "amp_dc": {"i_a": [float(x) for x in current], "v_v": [float(x) for x in amp]},
        "in_dc": {"v_v": [float(x) for x in in_level], "i_a": [float(x) for x in in_current]},
        "noise": {"amp_a2_hz": amp_noise, "in_a2_hz": in_noise,
                  "outpa_a2_hz": outpa_noise},
    }
    r1 = {"y": [as_pair(value) for value in grid["y_r1"]], "qword": qword_entry(values)}
    return core, r1, values, [float(value) for value in freq]


# ---------------------------------------------------------------------------
# Capacitor arrays
# ---------------------------------------------------------------------------

ARRAYS = """* model bench, C1 and C2 at every code
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice

* Switch gates from the trim word at the supply level, plates at the DC
* levels of in and amp
xword    trim4 trim3 trim2 trim1 trim0 0 pisplit_word code=0 level={{vdd}}
vc1      c1in 0 dc {in_v} ac 0
xc1      c1in 0 trim4 trim3 trim2 trim1 trim0 pisplit_c1
vc2in    c2in 0 dc {in_v} ac 0
vc2amp   c2amp 0 dc {amp_v} ac 0
xc2      c2in c2amp 0 trim4 trim3 trim2 trim1 trim0 pisplit_c2

.control
set num_threads=1
set numdgt=15
{control}
.endc
.end
"""


def arrays_control(vdd):
    """The word's sources are set for each code in place, because a reset
    would read the whole kit again."""
    lines, names = [], []
    for code in CODES:
        stem = f"mb_c{code}"
        for bit in range(5):
            level = vdd if code >> bit & 1 else 0
            lines.append(f"alter @v.xword.vtrim{bit}[dc] = {level:g}")
        lines += ["alter @vc1[acmag] = 1", "alter @vc2in[acmag] = 1",
                  "alter @vc2amp[acmag] = 0",
                  f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}"]
        lines += complex_print(f"{stem}_c1", "-i(vc1)")
        lines += complex_print(f"{stem}_y11", "-i(vc2in)")
        lines += ["destroy all", "alter @vc1[acmag] = 0", "alter @vc2in[acmag] = 0",
                  "alter @vc2amp[acmag] = 1", f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}"]
        lines += complex_print(f"{stem}_y12", "-i(vc2in)")
        lines += complex_print(f"{stem}_y22", "-i(vc2amp)")
        lines += ["destroy all"]
        names += [f"{stem}_{key}_{part}" for key in ("c1", "y11", "y12", "y22")
                  for part in "ri"]
    return "\n".join(lines), names


def capacitor_arrays(header, netlist, levels, vdd, workdir, tag):
    control, names = arrays_control(vdd)
    deck = ARRAYS.format(header=header, netlist=netlist, root=ROOT, control=control,
                         in_v=levels["in_v"], amp_v=levels["amp_v"])
    log = run_ngspice(deck, Path(workdir), f"arrays_{tag}")
    values = printed(log, names)
    c1 = {"codes": list(CODES),
          "y": [as_pair(complex_pair(values, f"mb_c{code}_c1")) for code in CODES]}
    c2 = {"codes": list(CODES)}
    for key in ("y11", "y12", "y22"):
        c2[key] = [as_pair(complex_pair(values, f"mb_c{code}_{key}")) for code in CODES]
    return c1, c2


def array_units(netlist_text):
    """MIM units of each array: fixed count, units per LSB, unit W and L."""
    cells = subcircuits(netlist_text)
    plan = {}
    for cell in ("pisplit_c1", "pisplit_c2"):
        if cell not in cells:
            raise BenchError(f"{cell} is not in the sign-off netlist")
        fixed, per_bit, size = 0, {}, set()
        for line in cells[cell]:
            if "sky130_fd_pr__cap_mim_m3_1" not in line:
                continue
            words = line.split()
            size.add((_size(line, "w"), _size(line, "l")))
            match = re.fullmatch(r"segment(\d)", words[1].lower())
            if match:
                bit = int(match.group(1))
                per_bit[bit] = per_bit.get(bit, 0) + 1
            else:
                fixed += 1
        if len(size) != 1 or sorted(per_bit) != [0, 1, 2, 3, 4]:
            raise BenchError(f"{cell} is not an array of one unit with five segments")
        lsb = per_bit[0]
        if any(per_bit[bit] != lsb * 2 ** bit for bit in per_bit):
            raise BenchError(f"{cell} segments are not binary weighted")
        plan[cell] = {"fixed": fixed, "lsb": lsb, "size": size.pop()}
    return plan


def array_mismatch(plan):
    """Relative one-sigma of each array's on capacitance at codes 0 and 31,
    from the kit's MIM matching (units independent, equal)."""
    entries = []
    for cell, group, key in (("pisplit_c2", "C2 units", "c2_rel"),
                             ("pisplit_c1", "C1 units", "c1_rel")):
        width, length = plan[cell]["size"]
        unit = mim_sigma(width, length)
        for code in MISMATCH_CODES:
            count = plan[cell]["fixed"] + plan[cell]["lsb"] * code
            entries.append({"group": group, "element": cell, "code": code,
                            "delta": {key: unit / math.sqrt(count)}})
    return entries


def block_mismatch(devices, resistors, values):
    """Mismatch entries of the core block and R1 from the spot runs."""
    nominal = {key: complex_pair(values, f"mb_n_{key}") for key in DELTA_KEYS}

    def delta(stem, scale=1.0, r1=True):
        return {key: (as_pair(scale * (complex_pair(values, f"{stem}_{key}") - nominal[key]))
                      if r1 or key != "y_r1" else as_pair(0j))
                for key in DELTA_KEYS}

    entries = [{"group": device["group"], "element": device["path"], "code": None,
                "delta": delta(f"mb_d{index}", r1=steps_r1(device))}
               for index, device in enumerate(devices)]

    # A string of n equal units moves by one unit's sigma over the square
    # root of n, and the runs stepped the bodies alone by 1 %.
    for index, (group, units) in enumerate(sorted(resistors.items())):
        sigma, body_share = resistor_sigma(units[0]["width"], units[0]["length"])
        scale = sigma / math.sqrt(len(units)) / (0.01 * body_share)
        entries.append({"group": group, "element": f"{len(units)} units of "
                        f"{units[0]['path'].split('.')[0]}", "code": None,
                        "delta": delta(f"mb_r{index}", scale)})
    return entries


# ---------------------------------------------------------------------------
# Corner file
# ---------------------------------------------------------------------------

def corner_file(meta, freq, core, r1, c1, c2, mismatch, wires, note):
    return {
        "format": FORMAT,
        "note": note,
        "corner": meta,
        "source": {"res_ohm": SOURCE_RES_MOHM * 1e6, "cap_f": SOURCE_CAP_FF * 1e-15},
        "wiring": wires,
        "freq_hz": freq,
        "core": core,
        "r1": r1,
        "c1": c1,
        "c2": c2,
        "mismatch": mismatch,
    }


def simulate_corner(header, netlist, vdd, workdir, tag, blocks, mismatch):
    """Levels, core block, R1 and arrays under one header."""
    devices, resistors, schematic = blocks
    levels = settle(header, netlist, workdir, tag)
    plan = gm_rb_plan(devices) if schematic["xbias"] else None
    core, r1, values, freq = core_block(header, netlist, levels, devices, resistors, plan,
                                        workdir, tag, mismatch, vdd)
    c1, c2 = capacitor_arrays(header, netlist, levels, vdd, workdir, tag)
    entries = block_mismatch(devices, resistors, values) if mismatch else []
    return levels, freq, core, r1, c1, c2, entries


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def figure_name(text):
    return re.sub(r"[^0-9a-z]+", "_", text.lower()).strip("_")


def check_model(model, corner, header, netlist, workdir):
    """Fit, predict, run both trims on the model, and compare with the
    transistors at the model's codes."""
    section = model.fit(corner)
    f0_by_code, q_by_code = model.predict(section, codes=CODES)
    trims = model.production_trims(section, target_hz=TARGET_HZ, target_q=TARGET_Q)
    code, qcode = trims.code, trims.qcode
    trimmed = model.at_qcode(section, qcode)
    predicted = trims.final
    transistors = centre(code, header, netlist, workdir, prefix="section", qcode=qcode)

    figures = {
        "f0_error_pct": 100 * abs(predicted.f0 - transistors.f0) / transistors.f0,
        "q_model": predicted.q,
        "q_transistors": transistors.q,
        "q_error_pct": 100 * abs(predicted.q - transistors.q) / transistors.q,
        "code": code,
        "clamped": int(trims.clamped),
        "qcode": qcode,
        "qclamped": int(trims.qclamped),
        "stepped": int(trims.stepped),
        "code_first": trims.first.code,
        "qcode_fit": trims.q_fit.code,
        "f0_ratio": trims.f0_ratio,
        "q_model_f0_trim_only": section.centre(trims.first.code).q,
        "f0_model_khz": predicted.f0 / 1e3,
        "f0_transistors_khz": transistors.f0 / 1e3,
        "q_per_b": model.q_per_b(trimmed, code),
        "q_spread_3sigma_pct": model.q_spread_3sigma_pct(section, corner,
                                                         codes=MISMATCH_CODES),
        "q_spread_trimmed_3sigma_pct": model.q_spread_trimmed_3sigma_pct(
            section, corner, draws=SPREAD_DRAWS, target_hz=TARGET_HZ, target_q=TARGET_Q),
        "f0_model_code0_khz": f0_by_code[0] / 1e3,
        "f0_model_code31_khz": f0_by_code[-1] / 1e3,
        "q_model_code0": q_by_code[0],
        "q_model_code31": q_by_code[-1],
        "q_model_code_spread_pct": code_spread(dict(zip(CODES, q_by_code)), 12),
    }
    for qcode_end in (0, QCODES - 1):
        figures[f"q_model_qcode{qcode_end}"] = model.at_qcode(section, qcode_end).centre(code).q

    # Fitted parameters
    for field in fields(section):
        value = getattr(section, field.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            continue
        if field.name == "ibias":
            figures["ibias_ua"] = value * 1e6
        elif field.name != "qcode":
            figures[field.name] = value

    # Q budget at the trimmed code and at the ends, Q word at the reference
    for label, at in (("trim", code), ("code0", 0), ("code31", 31)):
        budget = model.q_budget(section, corner, at)
        for group, sigma in budget.items():
            figures[f"q_sigma_{label}_{figure_name(group)}_pct"] = sigma

    # Distortion from the amp curve alone and with the swing at in
    figures["thd_amp_pct"] = model.thd_pct(trimmed, corner, code, THD_PEAK * section.ibias,
                                           parts=("amp",))
    figures["thd_pct"] = model.thd_pct(trimmed, corner, code, THD_PEAK * section.ibias)
    figures["in_pa_rthz"] = model.input_noise_a_rthz(trimmed, corner, code) * 1e12
    return figures


# ---------------------------------------------------------------------------
# Res against cap
# ---------------------------------------------------------------------------

OPPOSITE = (("high", "low"), ("low", "high"))
CROSSING_TEMPS = (-40, 85)
CROSSING_VDDS = (1.62, 1.98)
CROSSING_WORKERS = 2


def crossing_points():
    """(label, res, cap, temp, vdd) of every res against cap crossing."""
    for res, cap in OPPOSITE:
        for temp in CROSSING_TEMPS:
            for vdd in CROSSING_VDDS:
                label = (f"res_{res}_cap_{cap}_{temp:g}c_{vdd:g}v"
                         .replace("-", "m").replace(".", "p"))
                yield label, res, cap, temp, vdd


def simulate_crossing(point, header_text, netlist, workdir, blocks):
    """The core and R1 under the res corner's header and the arrays under
    the cap corner's, at this corner's process."""
    label, res, cap, temp, vdd = point
    res_header = Path(workdir) / f"header_{label}_res.spice"
    cap_header = Path(workdir) / f"header_{label}_cap.spice"
    res_header.write_text(variant_header(header_text, res, res, temp, vdd))
    cap_header.write_text(variant_header(header_text, cap, cap, temp, vdd))

    levels = settle(str(res_header), netlist, workdir, label)
    devices, resistors, schematic = blocks
    plan = gm_rb_plan(devices) if schematic["xbias"] else None
    core, r1, _, freq = core_block(str(res_header), netlist, levels, devices, resistors,
                                   plan, workdir, label, mismatch=False, vdd=vdd)
    c1, c2 = capacitor_arrays(str(cap_header), netlist, levels, vdd, workdir,
                              f"{label}_cap")
    return core, r1, freq, c1, c2


def crossings(model, base, simulated):
    """Q after both trims on the model at each simulated crossing. Returns
    a list of (label, code, qcode, q)."""
    results = []
    for (label, res, cap, temp, vdd), (core, r1, freq, c1, c2) in simulated:
        meta = dict(base["corner"], vdd=vdd, temp=temp)
        res_part = dict(base, core=core, r1=r1, freq_hz=freq,
                        corner=dict(meta, name=f"{label}_res", res=res, cap=res))
        cap_part = dict(base, c1=c1, c2=c2,
                        corner=dict(meta, name=f"{label}_cap", res=cap, cap=cap))
        section = model.fit(model.crossing(res_part, cap_part))
        trims = model.production_trims(section, target_hz=TARGET_HZ, target_q=TARGET_Q)
        results.append((label, trims.code, trims.qcode, trims.final.q))
    return results


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def corner_meta(header_text):
    res, cap = header_corner(header_text)
    return {"name": environment("SIGNOFF_CORNER"),
            "process": environment("SIGNOFF_PROCESS"),
            "vdd": float(environment("SIGNOFF_VDD")),
            "temp": float(environment("SIGNOFF_TEMP")),
            "res": res, "cap": cap}


def run():
    started = time.monotonic()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = Path(environment("SIGNOFF_DIR"))
    (workdir / ".spiceinit").write_text(SPICEINIT)
    header_text = Path(header).read_text()
    netlist_text = Path(netlist).read_text()
    meta = corner_meta(header_text)
    blocks = read_blocks(netlist_text)

    # The crossings' block simulations need nothing from this corner's, so
    # they run beside them, one ngspice process each.
    with ThreadPoolExecutor(max_workers=CROSSING_WORKERS) as pool:
        try:
            pending = [(point, pool.submit(simulate_crossing, point, header_text, netlist,
                                           workdir, blocks))
                       for point in crossing_points()]
            figures, loaded = corner_and_check(header, netlist, netlist_text, workdir,
                                               meta, blocks, started)
            simulated = [(point, future.result()) for point, future in pending]
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise

    # Res against cap
    from pisplit import model
    results = crossings(model, loaded, simulated)
    low = min(results, key=lambda item: item[3])
    high = max(results, key=lambda item: item[3])
    figures["q_crossing_worst_low"] = low[3]
    figures["q_crossing_worst_high"] = high[3]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for label, code, qcode, q in results:
        print(f"crossing {label}: code {code}, Q code {qcode}, Q {q:.4f}")
    print(f"lowest trimmed Q at the crossing {low[0]} (code {low[1]}, Q code {low[2]})")
    print(f"highest trimmed Q at the crossing {high[0]} (code {high[1]}, Q code {high[2]})")
    print(f"run_s = {time.monotonic() - started:.1f}")


def corner_and_check(header, netlist, netlist_text, workdir, meta, blocks, started):
    """Block simulations into the corner file, then the model against the
    transistors. Returns (figures, loaded corner)."""
    levels, freq, core, r1, c1, c2, entries = simulate_corner(
        header, netlist, meta["vdd"], workdir, meta["name"], blocks, mismatch=True)
    entries += array_mismatch(array_units(netlist_text))
    note = (f"written by benches/model.py (signoff command bench model) at corner "
            f"{meta['name']}; regenerate with make corner-files")
    corner = corner_file(meta, freq, core, r1, c1, c2, entries,
                         wiring((ROOT / "spice" / "pisplit.spice").read_text()), note)
    path = workdir / "corner.json"
    path.write_text(json.dumps(corner, indent=1) + "\n")
    print(f"corner file {path}")
    print(f"blocks_s = {time.monotonic() - started:.1f}")

    # The model is imported here so that a corner file is written even
    # where the model does not load.
    from pisplit import model
    loaded = model.load_corner(path)
    return check_model(model, loaded, header, netlist, workdir), loaded


def main():
    try:
        run()
    except ImportError as error:
        sys.exit(f"model: the model cannot be loaded: {error}")
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
