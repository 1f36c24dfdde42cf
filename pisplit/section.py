# ---------------------------------------------------------------------------
# section.py          section AC run at one trim code
# ---------------------------------------------------------------------------

from pathlib import Path

from pisplit.measure import peak_and_q
from pisplit.spice import read_wrdata, run_ngspice

ROOT = Path(__file__).resolve().parents[1]

SOURCE_CAP_FF = 30          # nominal source capacitance at in
SOURCE_RES_MOHM = 10        # nominal source resistance, R1 is centred on it

# Same front end as the section benches (source resistance and capacitance,
# diode loads). The gain is taken over the source's short-circuit current, so
# the source resistance shunts R1 as it does in use.
DECK = """* section run at code {code}
.include {header}
.include {netlist}
.include {root}/spice/pisplit.spice
.include {root}/benches/fixture.spice
.include {root}/benches/section_state.spice

xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={code} level={{vdd}}
xqword qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code=8 level={{vdd}}
vdd    vdd 0 {{vdd}}
vsig   sig 0 dc 0.6 ac 1
rsrc   sig in {source_res}meg
csrc   in 0 {source_cap}f
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

.control
set num_threads=1
ac dec 200 10k 1meg
let gain = mag(i(vpa) / (v(sig) / {source_res}e6))
wrdata {data} gain
.endc
.end
"""


def centre(code, header, netlist, workdir, source_cap=SOURCE_CAP_FF,
           source_res=SOURCE_RES_MOHM, prefix="trim"):
    """Simulate the section at one code and return its Resonance.

    The run's deck, log and data go to workdir under names that start with
    prefix and hold the code and the source resistance.
    """
    name = f"code{code}_rsrc{source_res:g}"
    data = Path(workdir) / f"gain_{prefix}_{name}.txt"
    deck = DECK.format(code=code, header=header, netlist=netlist, root=ROOT,
                       data=data.name, source_cap=source_cap,
                       source_res=f"{source_res:g}")
    run_ngspice(deck, workdir, f"{prefix}_{name}")
    frequency, gain = read_wrdata(data, 1)
    return peak_and_q(frequency, gain)
