# ---------------------------------------------------------------------------
# test_spice.py       wrdata reader, ngspice runner and figure parser
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from pisplit.measure import peak_and_q
from pisplit.spice import (Session, SpiceError, log_errors, parse_figures, read_wrdata,
                            run_ngspice)

CASES = Path(__file__).parent / "cases"

# parallel RLC of the case files, current driven
R = 1e3
L = 397.887e-6
C = 6.3662e-9


def rlc_impedance(freq):
    omega = 2 * math.pi * np.asarray(freq)
    return 1 / (1 / R + 1j * omega * C + 1 / (1j * omega * L))


# ---------------------------------------------------------------------------
# read_wrdata
# ---------------------------------------------------------------------------

def test_read_repeated_scale():
    freq, mag, phase = read_wrdata(CASES / "rlc_ac.txt", 2)
    assert freq.size == 11
    assert freq[0] == 1e4 and freq[-1] == 1e6
    expected = rlc_impedance(freq)
    assert np.allclose(mag, np.abs(expected), rtol=1e-6)
    assert np.allclose(phase, np.angle(expected), atol=1e-6)
    assert phase[0] > 0 > phase[-1]


def test_read_single_scale_matches():
    repeated = read_wrdata(CASES / "rlc_ac.txt", 2)
    single = read_wrdata(CASES / "rlc_ac_single.txt", 2, single_scale=True)
    for left, right in zip(repeated, single, strict=True):
        assert np.array_equal(left, right)


def test_read_complex():
    freq, value = read_wrdata(CASES / "rlc_ac_complex.txt", 1, complex_data=True)
    assert np.allclose(value, rlc_impedance(freq), rtol=1e-6)


@pytest.mark.parametrize("name, single_scale", [("rlc_ac.txt", True),
                                                ("rlc_ac_single.txt", False)])
def test_read_wrong_layout(name, single_scale):
    with pytest.raises(SpiceError, match="columns"):
        read_wrdata(CASES / name, 2, single_scale=single_scale)


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", 1)


def test_read_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n  \n")
    with pytest.raises(SpiceError, match="empty"):
        read_wrdata(path, 1)


def test_read_garbled_line():
    with pytest.raises(SpiceError, match=r"rlc_ac_garbled.txt:7: not a row"):
        read_wrdata(CASES / "rlc_ac_garbled.txt", 2)


def test_read_short_line(tmp_path):
    lines = (CASES / "rlc_ac.txt").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:3])
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(SpiceError, match=r"short.txt:4: 3 columns"):
        read_wrdata(path, 2)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_read_nan(tmp_path, value):
    lines = (CASES / "rlc_ac.txt").read_text().splitlines()
    fields = lines[5].split()
    fields[1] = value
    lines[5] = " ".join(fields)
    path = tmp_path / "nan.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(SpiceError, match=r"nan.txt:6: NaN"):
        read_wrdata(path, 2)


def test_read_scale_mismatch(tmp_path):
    lines = (CASES / "rlc_ac.txt").read_text().splitlines()
    fields = lines[2].split()
    fields[2] = "2.6e+04"
    lines[2] = " ".join(fields)
    path = tmp_path / "scale.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(SpiceError, match="scale column 3"):
        read_wrdata(path, 2)


# ---------------------------------------------------------------------------
# run_ngspice
# ---------------------------------------------------------------------------

RLC_DECK = f"""parallel rlc bandpass
i1 0 out dc 0 ac 1
r1 out 0 {R}
l1 out 0 {L}
c1 out 0 {C}
.control
set num_threads=1
ac dec 200 10k 1meg
meas ac peak max vm(out)
wrdata rlc.txt vm(out)
{{extra}}
.endc
.end
"""


def test_run_bandpass(tmp_path):
    log = run_ngspice(RLC_DECK.format(extra=""), tmp_path, "rlc")
    assert (tmp_path / "rlc.sp").is_file()
    assert (tmp_path / "rlc.log").read_text() == log

    figures = parse_figures(log)
    assert figures["peak"] == pytest.approx(R, rel=1e-4)

    freq, mag = read_wrdata(tmp_path / "rlc.txt", 1)
    resonance = peak_and_q(freq, mag)
    f0 = 1 / (2 * math.pi * math.sqrt(L * C))
    assert resonance.f0 == pytest.approx(f0, rel=1e-3)
    assert resonance.q == pytest.approx(R * math.sqrt(C / L), rel=5e-3)


def test_run_failed_measure(tmp_path):
    deck = RLC_DECK.format(extra="meas ac never when vm(out)=5k")
    with pytest.raises(SpiceError, match="never.*failed"):
        run_ngspice(deck, tmp_path, "rlc")


def test_run_missing_include(tmp_path):
    deck = RLC_DECK.replace("i1 0", f".include {tmp_path}/absent.spice\ni1 0")
    with pytest.raises(SpiceError, match="exit status 1.*\n.*Could not find include"):
        run_ngspice(deck.format(extra=""), tmp_path, "rlc")


def test_run_nonzero_exit(tmp_path):
    deck = RLC_DECK.format(extra="quit 3")
    with pytest.raises(SpiceError, match="exit status 3"):
        run_ngspice(deck, tmp_path, "rlc")


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        run_ngspice(RLC_DECK.format(extra=""), tmp_path, "rlc")


@pytest.mark.parametrize("line", [
    "Error: measure  bogus  when(WHEN) : out of interval",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error on line 3 : r1 in 0",
    "stderr Error: no such vector nonode",
    " .meas tran bogus when v(in)=100 failed!",
    " meas ac fl when vdb(out)=-3 failed!",
    "run simulation(s) aborted",
    "doAnalyses: iteration limit reached",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node out",
    "Warning: 'r1 in 0' is not a valid resistor instance line, ignored!",
])
def test_log_error_lines(line):
    assert log_errors(f"Circuit: deck\n{line}\nf0 = 1\n") == [line.strip()]


def test_log_clean_lines():
    text = ("Note: No compatibility mode selected!\n"
            "Warning: vdd: no DC value, transient time 0 value used\n"
            "f0_error_pct = 1.2\n"
            "errors = 0\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert log_errors(text) == []


# ---------------------------------------------------------------------------
# parse_figures
# ---------------------------------------------------------------------------

def test_parse_figures():
    text = """Circuit: bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 81
g1                  =  8.467330e+02
bw                  =  1.989641e+05 targ=  2.760027e+05 trig=  7.703857e+04
mx                  =  9.999803e+02 at=  1.000000e+03
i(vpa) = -1.50246e-06
ratio = 2.5
trim.code = 12
Total analysis time (seconds) = 0.00127251
Stack = 0 bytes.
"""
    assert parse_figures(text) == {
        "g1": 846.733, "bw": 198964.1, "mx": 999.9803,
        "i(vpa)": -1.50246e-06, "ratio": 2.5, "trim.code": 12.0,
    }


@pytest.mark.parametrize("line", ["f0 = 1.2.3", "f0 = ", "f0 = nan", "f0 = 1 2 3",
                                  "f0 = 1e999", "f0 = 1,5", "x = $&x"])
def test_parse_bad_number(line):
    with pytest.raises(SpiceError, match="line 2"):
        parse_figures(f"q = 4\n{line}\n")


def test_parse_twice():
    with pytest.raises(SpiceError, match="f0 is given twice"):
        parse_figures("f0 = 1\nq = 4\nf0 = 1\n")


def test_parse_figures_by_name():
    text = "peak = 1\npeak = 2\nthd_f0_khz = 100.5\n"
    assert parse_figures(text, names=("thd_f0_khz",)) == {"thd_f0_khz": 100.5}
    with pytest.raises(SpiceError, match="twice"):
        parse_figures(text, names=("peak",))


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

RLC_CIRCUIT = RLC_DECK.split(".control")[0] + ".end\n"


def test_session_runs_in_turn(tmp_path):
    with Session(RLC_CIRCUIT, tmp_path, "rlc") as session:
        for name, resistance in (("first", R), ("second", 2 * R)):
            session.run([f"alter r1 = {resistance:g}", "ac dec 200 10k 1meg",
                         f"wrdata {name}.txt vm(out)", "destroy all"])
    f0 = 1 / (2 * math.pi * math.sqrt(L * C))
    for name, resistance in (("first", R), ("second", 2 * R)):
        resonance = peak_and_q(*read_wrdata(tmp_path / f"{name}.txt", 1))
        assert resonance.f0 == pytest.approx(f0, rel=1e-3)
        assert resonance.q == pytest.approx(resistance * math.sqrt(C / L), rel=5e-3)
    assert "wrdata second.txt" in (tmp_path / "rlc.log").read_text()


def test_session_error_line(tmp_path):
    with Session(RLC_CIRCUIT, tmp_path, "rlc") as session:
        session.run(["ac dec 20 10k 1meg"])
        with pytest.raises(SpiceError, match="never.*failed"):
            session.run(["meas ac never when vm(out)=5k"])


def test_session_missing_include(tmp_path):
    circuit = RLC_CIRCUIT.replace("i1 0", f".include {tmp_path}/absent.spice\ni1 0")
    with pytest.raises(SpiceError, match="Could not find include"):
        Session(circuit, tmp_path, "rlc")


def test_session_exit(tmp_path):
    with Session(RLC_CIRCUIT, tmp_path, "rlc") as session:
        with pytest.raises(SpiceError, match="exited"):
            session.run(["quit 3"])


def test_session_time_out(tmp_path):
    with Session(RLC_CIRCUIT, tmp_path, "rlc", timeout=0.5) as session:
        with pytest.raises(SpiceError, match="ran past"):
            session.run(["tran 1n 100m"])


def test_session_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        Session(RLC_CIRCUIT, tmp_path, "rlc")
