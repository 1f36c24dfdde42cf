#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py             production trim of the section on transistors
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisplit.measure import fit_trim  # noqa: E402
from pisplit.section import SOURCE_CAP_FF, SOURCE_RES_MOHM, centre  # noqa: E402
from pisplit.spice import SPICEINIT  # noqa: E402

PROBE_CODES = (8, 24)
TARGET_HZ = 100e3
DATASHEET_RES_MOHM = (10, 100, 1000)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        sys.exit(f"trim: {name} is not set")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    (workdir / ".spiceinit").write_text(SPICEINIT)
    source_cap = float(os.environ.get("SIGNOFF_CSRC_FF", SOURCE_CAP_FF))
    source_res = float(os.environ.get("SIGNOFF_RSRC_MOHM", SOURCE_RES_MOHM))
    if not source_res > 0:
        sys.exit(f"trim: source resistance {source_res} Mohm is not positive")
    front = (header, netlist, workdir, source_cap)

    # Two probe codes, then the fit
    code_a, code_b = PROBE_CODES
    probe_a = centre(code_a, *front, source_res)
    probe_b = centre(code_b, *front, source_res)
    pick = fit_trim(code_a, probe_a.f0, code_b, probe_b.f0,
                    target_hz=TARGET_HZ)
    trimmed = centre(pick.code, *front, source_res)

    # Q against source resistance at the trimmed code, for the datasheet, from
    # the nominal front end only
    datasheet = {}
    if source_res == SOURCE_RES_MOHM and source_cap == SOURCE_CAP_FF:
        datasheet = {value: (trimmed if value == source_res else
                             centre(pick.code, *front, value))
                     for value in DATASHEET_RES_MOHM}

    print(f"f0_code{code_a}_khz = {probe_a.f0 / 1e3:.4f}")
    print(f"f0_code{code_b}_khz = {probe_b.f0 / 1e3:.4f}")
    print(f"code = {pick.code}")
    print(f"clamped = {int(pick.clamped)}")
    print(f"f0_khz = {trimmed.f0 / 1e3:.4f}")
    print(f"q = {trimmed.q:.4f}")
    print(f"centre_gain = {trimmed.peak:.4f}")
    for value, resonance in datasheet.items():
        print(f"q_rsrc{value:g}meg = {resonance.q:.4f}")


if __name__ == "__main__":
    main()
