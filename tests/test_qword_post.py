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
CODES = range(16)

spec = importlib.util.spec_from_file_location("qword_post", QWORD_POST)
qword_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(qword_post)


def bandpass(q, f0):
    s = 2j * math.pi * SWEEP
    w0 = 2 * math.pi * f0
    return np.abs(7 * s * w0 / q / (s * s + s * w0 / q + w0 * w0))


def word(inverse_q=lambda c: 0.34 - 0.009 * c, f0=lambda c: 100e3 * (1 - 2e-4 * c),
         in_v=lambda c: 0.7 - 3e-4 * c):
    return ({c: 1 / inverse_q(c) for c in CODES}, {c: f0(c) for c in CODES},
            {c: in_v(c) for c in CODES})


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
    figures = qword_post.word_figures(*word())
    step = ((0.34) / (0.34 - 0.135)) ** (1 / 15) - 1
    assert figures["q_step_pct"] == pytest.approx(100 * step, rel=1e-6)
    assert figures["inverse_q_error_lsb"] < 1e-6
    assert figures["f0_moved_pct"] == pytest.approx(0.3, rel=2e-3)
    assert figures["in_moved_mv"] == pytest.approx(4.5, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_spreads_in_both_orders(sign):
    figures = qword_post.word_figures(*word(f0=lambda c: 100e3 * (1 + sign * 1e-4 * c),
                                            in_v=lambda c: 0.7 + sign * 2e-4 * c))
    assert figures["f0_moved_pct"] == pytest.approx(0.15, rel=2e-3)
    assert figures["in_moved_mv"] == pytest.approx(3.0, rel=1e-6)


def test_bent_inverse_q():
    figures = qword_post.word_figures(
        *word(inverse_q=lambda c: 0.34 - 0.009 * c + (0.0045 if c == 7 else 0)))
    assert 0.4 < figures["inverse_q_error_lsb"] < 0.5


def test_falling_q_fails():
    with pytest.raises(ValueError):
        qword_post.word_figures(*word(inverse_q=lambda c: 0.2 + 0.009 * c))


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
    assert figures["q_qcode0"] == pytest.approx(1 / 0.34, rel=1e-3)
    assert figures["q_qcode15"] == pytest.approx(1 / 0.205, rel=1e-3)
    assert figures["f0_qcode15_khz"] == pytest.approx(99.7, rel=1e-4)
    assert figures["in_moved_mv"] == pytest.approx(4.5, rel=1e-3)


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
