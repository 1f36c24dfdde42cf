# ---------------------------------------------------------------------------
# test_step_post.py   step and qcodes bench post-processing
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP_POST = ROOT / "benches" / "step_post.py"
QCODES_POST = ROOT / "benches" / "qcodes_post.py"

RATE = 2 * math.pi * 100e3 / 8
TIME = np.arange(0, 120e-6 + 1e-12, 50e-9)
SWEEP = 20e3 * 10 ** (np.arange(281) / 200)


def ringing(rate=RATE, size=80e-9):
    after = np.clip(TIME - 20e-6, 0, None)
    swing = size * np.exp(-rate * after) * np.cos(2 * math.pi * 100e3 * after)
    return np.where(TIME >= 20e-6, 1.5e-6 + swing, 1.5e-6 - size)


def bandpass(q, f0=100e3, gain=7.0):
    s = 2j * math.pi * SWEEP
    w0 = 2 * math.pi * f0
    return np.abs(gain * s * w0 / q / (s * s + s * w0 / q + w0 * w0))


def run(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(script), *arguments],
                          env=environment, capture_output=True, text=True)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return [(name, float(value)) for name, value in pairs]


# ---------------------------------------------------------------------------
# step_post.py
# ---------------------------------------------------------------------------

def write_step(folder, records, q=None, log="input_step_na = 100\n"):
    (folder / "run.log").write_text(log)
    for code, current in records.items():
        np.savetxt(folder / f"step_{code}.txt", np.column_stack([TIME, current]))
        if q is not None:
            np.savetxt(folder / f"ac_{code}.txt",
                       np.column_stack([SWEEP, bandpass(q[code])]))


def decays(stdout):
    return [value for name, value in figures(stdout) if name == "decay"]


def test_step_known(tmp_path):
    write_step(tmp_path, {0: ringing(), 1: ringing(rate=RATE / 2)})
    result = run(STEP_POST, tmp_path, "--codes", "0-1")
    assert result.returncode == 0, result.stderr
    assert decays(result.stdout) == pytest.approx(
        [math.exp(-RATE * 60e-6), math.exp(-RATE * 30e-6)], rel=0.02)


def test_step_growing_and_dead(tmp_path):
    write_step(tmp_path, {0: ringing(rate=-RATE / 4, size=20e-9),
                          31: np.full_like(TIME, 1.5e-6)})
    result = run(STEP_POST, tmp_path, "--codes", "0,31")
    assert result.returncode == 0, result.stderr
    growing, dead = decays(result.stdout)
    assert growing == pytest.approx(math.exp(RATE / 4 * 60e-6), rel=0.05)
    assert dead == 1000.0


def test_step_with_q(tmp_path):
    write_step(tmp_path, {0: ringing(), 31: ringing()}, q={0: 3.5, 31: 4.5})
    result = run(STEP_POST, tmp_path, "--codes", "0,31", "--q")
    assert result.returncode == 0, result.stderr
    values = dict(figures(result.stdout))
    assert values["q_code0"] == pytest.approx(3.5, rel=5e-3)
    assert values["q_code31"] == pytest.approx(4.5, rel=5e-3)
    assert len(decays(result.stdout)) == 2


def test_step_missing_record(tmp_path):
    write_step(tmp_path, {0: ringing()})
    assert run(STEP_POST, tmp_path, "--codes", "0,31").returncode != 0


def test_step_missing_ac(tmp_path):
    write_step(tmp_path, {0: ringing(), 31: ringing()})
    assert run(STEP_POST, tmp_path, "--codes", "0,31", "--q").returncode != 0


def test_step_garbled_record(tmp_path):
    write_step(tmp_path, {0: ringing()})
    path = tmp_path / "step_0.txt"
    lines = path.read_text().splitlines()
    lines[400] = "1.999e-05 -nan(ind)"
    path.write_text("\n".join(lines))
    assert run(STEP_POST, tmp_path, "--codes", "0").returncode != 0


@pytest.mark.parametrize("log", ["", "input_step_na = many\n"])
def test_step_bad_log(tmp_path, log):
    write_step(tmp_path, {0: ringing()}, log=log)
    assert run(STEP_POST, tmp_path, "--codes", "0").returncode != 0


# ---------------------------------------------------------------------------
# qcodes_post.py
# ---------------------------------------------------------------------------

def write_codes(folder, q_of_code):
    for code in range(32):
        np.savetxt(folder / f"qcodes_{code}.txt",
                   np.column_stack([SWEEP, bandpass(q_of_code(code))]))


@pytest.mark.parametrize("low, high, spread", [(3.8, 4.1, 5.0), (4.2, 3.9, 5.0)])
def test_qcodes_spread(tmp_path, low, high, spread):
    def q_of_code(code):
        if code == 12:
            return 4.0
        return low if code < 12 else high
    write_codes(tmp_path, q_of_code)
    result = run(QCODES_POST, tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(figures(result.stdout))
    assert values["q_code12"] == pytest.approx(4.0, rel=5e-3)
    assert values["q_code0"] == pytest.approx(low, rel=5e-3)
    assert values["q_spread_pct"] == pytest.approx(spread, abs=0.1)


def test_qcodes_missing_code(tmp_path):
    write_codes(tmp_path, lambda code: 4.0)
    (tmp_path / "qcodes_17.txt").unlink()
    assert run(QCODES_POST, tmp_path).returncode != 0


def test_qcodes_garbled(tmp_path):
    write_codes(tmp_path, lambda code: 4.0)
    (tmp_path / "qcodes_3.txt").write_text("frequency gain\n1 2\n")
    assert run(QCODES_POST, tmp_path).returncode != 0
