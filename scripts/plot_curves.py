#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_curves.py        datasheet curves of the section at tt
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisplit.measure import peak_and_q  # noqa: E402
from pisplit.spice import SPICEINIT, read_wrdata, run_ngspice  # noqa: E402

CODES = (0, 12, 31)
LEAVES = ["build/netlist/pisplit_bias.spice", "build/netlist/pisplit_sources.spice",
          "build/netlist/pisplit_core.spice", "build/netlist/pisplit_r1.spice",
          "spice/pisplit_c1.spice", "spice/pisplit_c2.spice"]

# Same front end as the benches: 10 Mohm and 30 fF source, reference loads
FRONT = """.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.option seed=1 reltol=1e-4
.temp 27
.param vdd = 1.8
{leaves}
.include {root}/spice/pisplit.spice
.include {root}/benches/fixture.spice

xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={code} level={{vdd}}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code=18 level={{vdd}}
vdd    vdd 0 {{vdd}}
rsrc   sig in {rsrc}meg
csrc   in 0 30f
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load
"""

AC = """* section response at code {code}
{front}
vsig   sig 0 dc 0.6 ac 1
.control
set num_threads=1
ac dec 200 10k 1meg
let input = v(sig) / {rsrc}e6
let outpa_gain = mag(i(vpa) / input)
let outm_gain = mag(i(vm) / input)
wrdata {data} outpa_gain outm_gain
.endc
.end
"""

STEP = """* section step response at code {code}
{front}
vsig   sig 0 pwl(0 0.6 20u 0.6 20.1u 1.6)
.control
set num_threads=1
tran 20n 120u 0 200n
linearize i(vpa)
wrdata {data} i(vpa)
.endc
.end
"""

STARTUP = """* section start-up from a 1 us supply ramp at code {code}
{front}
.include {root}/benches/section_state.spice
.option method=gear
vsig   sig 0 0.6
.control
set num_threads=1
tran 50n 60u 0 50n
let idd_ua = -i(vdd) * 1e6
linearize idd_ua v(vdd)
wrdata {data} idd_ua v(vdd)
.endc
.end
"""

SOURCE_RES_MOHM = (10, 20, 50, 100, 200, 500, 1000)


def front(code, rsrc=10, supply="{vdd}"):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("plot_curves: PDK_ROOT is not set")
    leaves = "\n".join(f".include {ROOT / leaf}" for leaf in LEAVES)
    text = FRONT.format(pdk=pdk, leaves=leaves, root=ROOT, code=code, rsrc=rsrc)
    if supply != "{vdd}":
        text = text.replace("vdd    vdd 0 {vdd}", f"vdd    vdd 0 {supply}")
    return text


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet curves at tt.")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "plots")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args()
    args.work.mkdir(parents=True, exist_ok=True)
    (args.work / ".spiceinit").write_text(SPICEINIT)

    # Response at three codes
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for colour, code in zip(("C0", "C1", "C2"), CODES):
        data = f"ac_{code}.txt"
        run_ngspice(AC.format(code=code, front=front(code), data=data, rsrc=10),
                    args.work, f"ac_{code}")
        frequency, outpa, outm = read_wrdata(args.work / data, 2)
        axis.loglog(frequency / 1e3, outpa, colour, label=f"OUTPA, code {code}")
        axis.loglog(frequency / 1e3, outm, colour, linestyle="--",
                    label=f"OUTM, code {code}")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("current gain")
    axis.set_title("Section response, tt, schematic")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out / "response_tt.png")

    # Step response at the tt code
    data = "step_12.txt"
    run_ngspice(STEP.format(code=12, front=front(12), data=data), args.work, "step_12")
    time, current = read_wrdata(args.work / data, 1)
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    axis.plot(time * 1e6, current * 1e6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUTPA current (uA)")
    axis.set_title("100 nA input step at 20 us, code 12, tt, schematic")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out / "step_tt.png")

    # Q against source resistance at the tt code
    values = []
    for rsrc in SOURCE_RES_MOHM:
        data = f"rsrc_{rsrc}.txt"
        run_ngspice(AC.format(code=12, front=front(12, rsrc), data=data, rsrc=rsrc),
                    args.work, f"rsrc_{rsrc}")
        frequency, outpa, _ = read_wrdata(args.work / data, 2)
        values.append(peak_and_q(frequency, outpa).q)
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    axis.semilogx(SOURCE_RES_MOHM, values, "o-")
    axis.set_xlabel("source resistance (Mohm)")
    axis.set_ylabel("Q")
    axis.set_title("Q against source resistance, 30 fF, code 12, tt, schematic")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out / "q_source_tt.png")

    # Start-up from a 1 us supply ramp
    data = "startup_12.txt"
    text = STARTUP.format(code=12, front=front(12, supply="dc 1.8 pwl(0 0 1u 1.8)"),
                          root=ROOT, data=data)
    run_ngspice(text, args.work, "startup_12")
    time, current, supply = read_wrdata(args.work / data, 2)
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    axis.plot(time * 1e6, current, label="supply current (uA)")
    axis.plot(time * 1e6, supply * 10, "--", label="vdd (V) x 10")
    axis.set_xlabel("time (us)")
    axis.set_title("Start-up from a 1 us supply ramp, code 12, tt, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out / "startup_tt.png")


if __name__ == "__main__":
    main()
