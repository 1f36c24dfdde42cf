# ---------------------------------------------------------------------------
# section.py          section AC runs at chosen trim codes
# ---------------------------------------------------------------------------

from pathlib import Path

from pisplit.measure import peak_and_q
from pisplit.spice import Session, read_wrdata, run_ngspice

ROOT = Path(__file__).resolve().parents[1]

SOURCE_CAP_FF = 30          # nominal source capacitance at in
SOURCE_RES_MOHM = 10        # nominal source resistance, R1 is centred on it
Q_REFERENCE = 18            # Q code of Q = 4 at tt
QCODES = 32

# The band holds f0 and both half-power points at every code and corner
# (f0 from 50 to 200 kHz, Q down to 3), with room for the parabola.
SWEEP = "ac dec 200 30k 330k"

# Same front end as the section benches (source resistance and capacitance,
# diode loads). The gain is taken over the source's short-circuit current, so
# the source resistance shunts R1 as it does in use.
CIRCUIT = """* section run at code {code}, Q code {qcode}
.include {header}
.include {netlist}
.include {root}/spice/pisplit.spice
.include {root}/benches/fixture.spice
.include {root}/benches/section_state.spice

xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={code} level={{vdd}}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code={qcode} level={{vdd}}
vdd    vdd 0 {{vdd}}
vsig   sig 0 dc 0.6 ac 1
rsrc   sig in {source_res}meg
csrc   in 0 {source_cap}f
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load
"""

ANALYSIS = """{sweep}
let gain = mag(i(vpa) / (v(sig) / {source_res}e6))
wrdata {data} gain
destroy all"""

DECK = CIRCUIT + """
.control
set num_threads=1
{analysis}
.endc
.end
"""


def _check_code(value, codes, what):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < codes:
        raise ValueError(f"{what} must be an integer from 0 to {codes - 1}, not {value!r}")
    return value


def centre(code, header, netlist, workdir, source_cap=SOURCE_CAP_FF,
           source_res=SOURCE_RES_MOHM, prefix="trim", qcode=Q_REFERENCE):
    """Simulate the section at one code and Q code in a run of its own and
    return its Resonance.

    The run's deck, log and data go to workdir under names that start with
    prefix and hold the codes and the source resistance.
    """
    _check_code(code, 32, "code")
    _check_code(qcode, QCODES, "qcode")
    name = f"code{code}_q{qcode}_rsrc{source_res:g}"
    data = Path(workdir) / f"gain_{prefix}_{name}.txt"
    analysis = ANALYSIS.format(sweep=SWEEP, source_res=f"{source_res:g}", data=data.name)
    deck = DECK.format(code=code, qcode=qcode, header=header, netlist=netlist, root=ROOT,
                       source_cap=source_cap, source_res=f"{source_res:g}",
                       analysis=analysis)
    run_ngspice(deck, workdir, f"{prefix}_{name}")
    frequency, gain = read_wrdata(data, 1)
    return peak_and_q(frequency, gain)


class SectionRuns:
    """The section in one ngspice session, run at any code and Q code.

    The words' sources are set in place for each run, so the kit is read
    once and every run shares one mismatch draw. vdd is the word level.
    """

    def __init__(self, header, netlist, workdir, vdd, source_cap=SOURCE_CAP_FF,
                 source_res=SOURCE_RES_MOHM, prefix="trim"):
        if not (vdd > 0 and source_res > 0):
            raise ValueError(f"vdd {vdd} V and source {source_res} Mohm must be positive")
        self.workdir = Path(workdir)
        self.vdd = vdd
        self.source_res = source_res
        self.prefix = prefix
        deck = CIRCUIT.format(code=0, qcode=Q_REFERENCE, header=header, netlist=netlist,
                              root=ROOT, source_cap=source_cap,
                              source_res=f"{source_res:g}") + ".end\n"
        self.session = Session(deck, workdir, prefix)
        self.session.run(["set num_threads=1"])

    def centre(self, code, qcode, source_res=None):
        """Resonance at one code and Q code, at the session's source
        resistance unless another is given (in Mohm)."""
        _check_code(code, 32, "code")
        _check_code(qcode, QCODES, "qcode")
        source_res = self.source_res if source_res is None else source_res
        if not source_res > 0:
            raise ValueError(f"source resistance {source_res} Mohm is not positive")

        commands = [f"alter rsrc = {source_res:g}meg"]
        for bit in range(5):
            level = self.vdd if code >> bit & 1 else 0
            commands.append(f"alter @v.xword.vtrim{bit}[dc] = {level:g}")
        for bit in range(5):
            level = self.vdd if qcode >> bit & 1 else 0
            commands.append(f"alter @v.xqword.vqtrim{bit}[dc] = {level:g}")
        data = self.workdir / f"gain_{self.prefix}_code{code}_q{qcode}_rsrc{source_res:g}.txt"
        data.unlink(missing_ok=True)
        commands += ANALYSIS.format(sweep=SWEEP, source_res=f"{source_res:g}",
                                    data=data.name).splitlines()
        self.session.run(commands)
        frequency, gain = read_wrdata(data, 1)
        return peak_and_q(frequency, gain)

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
