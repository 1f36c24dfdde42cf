# ---------------------------------------------------------------------------
# test_thd_post.py    thd bench post-processing
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "thd_post.py"

F0 = 100e3
IBIAS = 1.5e-6


def write_run(folder, second=0.01, peak_ua=0.6, log_extra=""):
    time = np.arange(40 * 400) / (400 * F0)
    phase = 2 * np.pi * F0 * time
    current = IBIAS + 0.4 * IBIAS * (np.sin(phase) + second * np.sin(2 * phase))
    np.savetxt(folder / "outpa_thd.txt", np.column_stack([time, current]))
    (folder / "run.log").write_text(
        f"ibias_ua = {IBIAS * 1e6}\n"
        f"outpa_peak_ua = {peak_ua}\n"
        f"thd_f0_khz = {F0 / 1e3}\n" + log_extra)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("second", [0.005, 0.02])
def test_known_second_harmonic(tmp_path, second):
    write_run(tmp_path, second=second)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split(" = ")
    assert name == "thd_pct"
    assert float(value) == pytest.approx(100 * second, rel=0.02)


def test_peak_off_target_fails(tmp_path):
    write_run(tmp_path, peak_ua=0.54)
    assert run_post(tmp_path).returncode != 0


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("outpa_peak_ua", "outpa_top_ua"))
    assert run_post(tmp_path).returncode != 0


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("thd_f0_khz = 100.0", "thd_f0_khz = 1OO"))
    assert run_post(tmp_path).returncode != 0


def test_missing_record_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "outpa_thd.txt").unlink()
    assert run_post(tmp_path).returncode != 0
