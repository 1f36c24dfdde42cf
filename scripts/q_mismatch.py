#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# q_mismatch.py         sigma of Q decomposed by block
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

from pisplit.mismatch import resistor_sigma, vth_sigma  # noqa: E402

# Leaf netlists and the instance that holds each in the section
LEAVES = [("pisplit_bias", "xbias"), ("pisplit_sources", "xsources"),
          ("pisplit_core", "xcore"), ("pisplit_r1", "xr1")]

# Device groups, first match wins
GROUPS = [
    (r"xcore\.xmc", "core cascodes"),
    (r"xcore\.", "core pair"),
    (r"xbias\.xmp1", "bias pMOS, 1x side"),
    (r"xbias\.xmp2", "bias pMOS, 2x side"),
    (r"xbias\.xmn1", "bias nMOS, 1x side"),
    (r"xbias\.xmn2", "bias nMOS, 2x side"),
    (r"xbias\.xmnc2", "bias 2x cascode"),
    (r"xbias\.xmc", "bias pMOS cascodes"),
    (r"xbias\.(xmw1|xmnw)", "cascode gate"),
    (r"xbias\.xms", "start-up"),
    (r"xbias\.xrb", "R_B"),
    (r"xbias\.xrc", "Rc, cascode gate lift"),
    (r"xsources\.xm[pc]amp", "amp source"),
    (r"xsources\.xm[pc]pb", "OUTPB sources"),
    (r"xsources\.xm[pc]pa", "OUTPA sources"),
    (r"xsources\.xm[pc]m\d", "OUTM sources"),
    (r"xsources\.xm[pc]t\d", "tail reference sources"),
    (r"xsources\.xmt[cb]r", "tail reference"),
    (r"xsources\.xmt[cb]\d", "tail"),
    (r"xsources\.xmpr", "vref source"),
    (r"xsources\.(xmr|xmcl|xmcv)", "vref replica and level"),
    (r"xsources\.(xmpf|xmcf|xmf)", "vret follower"),
    (r"xsources\.xrs", "RS, level"),
    (r"xsources\.xrx", "RX, vret lift"),
    (r"xsources\.xrm", "RM, tail cascode gate"),
    (r"xsources\.(xm[pc]cn|xmcnr)", "vcasn source and replica"),
    (r"xsources\.xrcn", "RCN, pair drain lift"),
    (r"xr1\.", "R1"),
]

MOS = re.compile(r"^(XM\w+)\s.*sky130_fd_pr__((?:n|p)fet_01v8(?:_lvt)?)\s.*?"
                 r"\bL=([0-9.]+)\s+W=([0-9.]+)", re.I)
RES = re.compile(r"^(XR\w+)\s.*sky130_fd_pr__res_high_po\s+W=([0-9.]+)\s+L=([0-9.]+)", re.I)


def group_of(path):
    for pattern, name in GROUPS:
        if re.match(pattern, path):
            return name
    return "other"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def header():
    corner = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
              "models_global", "models_fet", "models_bjt", "models_diodes",
              "models_resistors", "models_capacitors"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/{name}.spice" for name in corner]
    lines += [f".include {KIT}/corners/tt.spice",
              f".include {KIT}/corners/tt/specialized_cells.spice",
              f".include {KIT}/rescap/res_typical__cap_typical.spice",
              f".include {KIT}/rescap/res_typical__cap_typical__lin.spice",
              ".option reltol=1e-4", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


SECTION = """
.param code = 0
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={code} level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code=18 level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 dc 0.6 ac 1
rsrc   sig in 10meg
csrc   in 0 30f
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load
"""

# Q from the -3 dB points of OUTPA over the input current, 400 points a decade
Q_RUN = """ac dec 400 20k 600k
let gain = mag(i(vpa) / ((v(sig) - v(in)) / 10e6))
meas ac peak max gain
let edge = peak / sqrt(2)
meas ac f_low  when gain = edge rise=1
meas ac f_high when gain = edge fall=1
let q = sqrt(f_low * f_high) / (f_high - f_low)
echo "Q {tag} $&q"
destroy all
"""


def read_leaves(netlists):
    """Devices (path, model, sigma) and resistor groups {name: (paths, sigma, body)}."""
    text, devices, strings = "", [], defaultdict(list)
    for cell, instance in LEAVES:
        source = (netlists / f"{cell}.spice").read_text()
        text += source + "\n"
        for line in source.splitlines():
            match = MOS.match(line)
            if match:
                name, model, length, width = match.groups()
                devices.append((f"xdut.{instance}.{name.lower()}", model,
                                vth_sigma(model, float(length), float(width))))
                continue
            match = RES.match(line)
            if match:
                name, width, length = match.groups()
                path = f"{instance}.{name.lower()}"
                strings[group_of(path)].append((f"xdut.{path}", float(width), float(length)))
    return text, devices, strings


def control(devices, strings, codes):
    lines = ["set num_threads=1"]
    for code in codes:
        lines += [f"alterparam code = {code}", "reset", Q_RUN.format(tag=f"{code} nominal")]

        # threshold step of one sigma on each device alone
        for path, model, sigma in devices:
            handle = f"@m.{path}.msky130_fd_pr__{model}[delvto]"
            lines += [f"alter {handle} = {sigma}", Q_RUN.format(tag=f"{code} {path}"),
                      f"alter {handle} = 0"]

        # 1 % on every body of a resistor group together
        for name, members in strings.items():
            for path, _, _ in members:
                handle = f"@r.{path}.rbody[resistance]"
                lines += [f"let body = {handle}", f"alter {handle} = $&body * 1.01"]
            lines.append(Q_RUN.format(tag=f"{code} R:{name.replace(' ', '_')}"))
            for path, _, _ in members:
                handle = f"@r.{path}.rbody[resistance]"
                lines += [f"let body = {handle}", f"alter {handle} = $&body / 1.01"]
    return ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

def budget(output, devices, strings, codes):
    """Sigma of Q in % of Q for each group and code, summed in quadrature."""
    q = {}
    for code, tag, value in re.findall(r"^Q (\d+) (\S+) (\S+)$", output, re.M):
        q[(int(code), tag)] = float(value)
    missing = [code for code in codes if (code, "nominal") not in q]
    if missing:
        raise RuntimeError(f"no nominal Q at code {missing}; see the ngspice output")

    squares = defaultdict(lambda: defaultdict(float))
    for path, _, _ in devices:
        for code in codes:
            value = q.get((code, path))
            if value is None:
                raise RuntimeError(f"no Q for {path} at code {code}")
            squares[group_of(path.replace("xdut.", ""))][code] += \
                (100 * (value / q[(code, "nominal")] - 1)) ** 2

    # A string of n equal units moves by one unit's sigma over the square
    # root of n; the half units of R_B count as whole ones, which is slightly
    # optimistic.
    for name, members in strings.items():
        count = len(members)
        sigma, body_share = resistor_sigma(members[0][1], members[0][2])
        scale = sigma / math.sqrt(count) / (0.01 * body_share)
        for code in codes:
            value = q.get((code, f"R:{name.replace(' ', '_')}"))
            if value is None:
                raise RuntimeError(f"no Q for the group {name} at code {code}")
            squares[name][code] += (100 * (value / q[(code, "nominal")] - 1) * scale) ** 2
    return {code: q[(code, "nominal")] for code in codes}, squares


def table(nominal, squares, codes):
    rows = sorted(squares.items(), key=lambda item: -item[1][codes[-1]])
    width = max(len(name) for name in squares) + 2
    lines = [f"{'sigma of Q, % of Q':{width}s}" + "".join(f"{'code ' + str(c):>10s}" for c in codes),
             f"{'nominal Q':{width}s}" + "".join(f"{nominal[c]:10.3f}" for c in codes)]
    total = defaultdict(float)
    for name, values in rows:
        if max(values.values()) < 1e-6:
            continue
        lines.append(f"{name:{width}s}" + "".join(f"{math.sqrt(values[c]):10.2f}" for c in codes))
        for c in codes:
            total[c] += values[c]
    pair = squares.get("core pair", defaultdict(float))
    lines.append(f"{'all but the pair':{width}s}"
                 + "".join(f"{math.sqrt(total[c] - pair[c]):10.2f}" for c in codes))
    lines.append(f"{'total':{width}s}" + "".join(f"{math.sqrt(total[c]):10.2f}" for c in codes))
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Decompose sigma of Q at tt into the mismatch of each block.")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "netlist",
                        help="folder of the leaf netlists (default: build/netlist)")
    parser.add_argument("--codes", default="0,31", help="trim codes (default: 0,31)")
    args = parser.parse_args()
    codes = [int(code) for code in args.codes.split(",")]

    text, devices, strings = read_leaves(args.netlists)
    for name in ("spice/pisplit_c1.spice", "spice/pisplit_c2.spice", "spice/pisplit.spice",
                 "benches/fixture.spice", "benches/section_state.spice"):
        text += (ROOT / name).read_text() + "\n"
    deck = ("* q_mismatch: sigma of Q by block\n" + header() + text + SECTION
            + control(devices, strings, codes))

    with tempfile.TemporaryDirectory() as folder:
        # the sign-off's ngspice settings
        Path(folder, ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        Path(folder, "q_mismatch.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "q_mismatch.sp"], cwd=folder,
                             capture_output=True, text=True)
    if run.returncode:
        sys.exit(f"ngspice failed:\n{run.stderr[-2000:]}")
    try:
        nominal, squares = budget(run.stdout, devices, strings, codes)
    except RuntimeError as error:
        sys.exit(f"{error}\n{run.stdout[-2000:]}")
    print(table(nominal, squares, codes))


if __name__ == "__main__":
    main()
