# ---------------------------------------------------------------------------
# test_qword_post.py  Q word bench post-processing
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
QWORD_POST = ROOT / "benches" / "qword_post.py"
SWEEP = 20e3 * 10 ** (np.arange(281) / 200)
CODES = range(32)

spec = importlib.util.spec_from_file_location("qword_post", QWORD_POST)
qword_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(qword_post)


def bandpass(q, f0):
    s = 2j * math.pi * SWEEP
    w0 = 2 * math.pi * f0
    return np.abs(7 * s * w0 / q / (s * s + s * w0 / q + w0 * w0))


def r1_at(code):
    return 1 + 0.012 * (code - 13)


def word(damping=lambda c: 0.4375 - 0.75 * 1.75 * (r1_at(c) - 1),
         f0=lambda c: 100e3 / math.sqrt(r1_at(c)), in_v=lambda c: 0.7 - 3e-4 * c):
    """Q, f0 and in at each code of an R1 word; damping is D over R2 C1 and
    f0 sets the time scale, so Q = 1.75 sqrt(R1/1.75 R2) / D."""
    q = {c: 1.75 * math.sqrt(r1_at(c)) / damping(c) for c in CODES}
    return q, {c: f0(c) for c in CODES}, {c: in_v(c) for c in CODES}


def write_run(folder, q, f0, in_v):
    log = "".join(f"in_v_qcode{c} = {in_v[c]}\n" for c in in_v)
    (folder / "run.log").write_text(log)
    for c in q:
        np.savetxt(folder / f"qword_{c}.txt", np.column_stack([SWEEP, bandpass(q[c], f0[c])]))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(QWORD_POST)], env=environment,
                          capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_known_word():
    q, f0, in_v = word()
    assert q[13] == pytest.approx(4.0, rel=1e-9)
    figures = qword_post.word_figures(q, f0, in_v)
    step = (q[31] / q[0]) ** (1 / 31) - 1
    assert figures["q_step_pct"] == pytest.approx(100 * step, rel=1e-6)
    assert figures["damping_error_lsb"] < 1e-6
    spread = (f0[0] - f0[31]) / np.mean(list(f0.values()))
    assert figures["f0_moved_pct"] == pytest.approx(100 * spread, rel=1e-6)
    assert figures["in_moved_mv"] == pytest.approx(9.3, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_spreads_in_both_orders(sign):
    figures = qword_post.word_figures(*word(f0=lambda c: 100e3 * (1 + sign * 1e-4 * c),
                                            in_v=lambda c: 0.7 + sign * 2e-4 * c))
    assert figures["f0_moved_pct"] == pytest.approx(0.31, rel=2e-3)
    assert figures["in_moved_mv"] == pytest.approx(6.2, rel=1e-6)


def test_bent_damping():
    # Q from the bent damping, with f0 held at the straight word's
    q, f0, in_v = word()
    bent = dict(q)
    damping = 1 / (f0[7] * q[7])
    slope = (1 / (f0[31] * q[31]) - 1 / (f0[0] * q[0])) / 31
    bent[7] = 1 / (f0[7] * (damping + 0.45 * abs(slope)))
    figures = qword_post.word_figures(bent, f0, in_v)
    assert 0.4 < figures["damping_error_lsb"] < 0.5


def test_falling_q_fails():
    q, f0, in_v = word()
    q[20], q[21] = q[21], q[20]
    with pytest.raises(ValueError, match="rise"):
        qword_post.word_figures(q, f0, in_v)


def test_codes_must_agree():
    q, f0, in_v = word()
    del in_v[3]
    with pytest.raises(ValueError):
        qword_post.word_figures(q, f0, in_v)


# ---------------------------------------------------------------------------
# Bench records
# ---------------------------------------------------------------------------

def test_records(tmp_path):
    write_run(tmp_path, *word())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    q, f0, _ = word()
    assert figures["q_qcode13"] == pytest.approx(4.0, rel=1e-3)
    assert figures["q_qcode31"] == pytest.approx(q[31], rel=1e-3)
    assert figures["f0_qcode31_khz"] == pytest.approx(f0[31] / 1e3, rel=1e-4)
    assert figures["in_moved_mv"] == pytest.approx(9.3, rel=1e-3)


def test_missing_record_fails(tmp_path):
    write_run(tmp_path, *word())
    (tmp_path / "qword_9.txt").unlink()
    assert run(tmp_path).returncode != 0


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path, *word())
    (tmp_path / "qword_4.txt").write_text("1e5 0.5\nnot a row\n")
    assert run(tmp_path).returncode != 0


def test_missing_level_fails(tmp_path):
    q, f0, in_v = word()
    write_run(tmp_path, q, f0, in_v)
    log = (tmp_path / "run.log").read_text().replace("in_v_qcode11 = ", "in_v_qcode11 ")
    (tmp_path / "run.log").write_text(log)
    assert run(tmp_path).returncode != 0
