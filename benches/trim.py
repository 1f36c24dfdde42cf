#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py             production trims of f0 and Q on transistors
# ---------------------------------------------------------------------------
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisplit.measure import trim_both  # noqa: E402
from pisplit.section import Q_REFERENCE, SOURCE_CAP_FF, SOURCE_RES_MOHM, SectionRuns  # noqa: E402
from pisplit.spice import SPICEINIT, SpiceError  # noqa: E402

F0_CODES = (8, 24)
Q_CODES = (8, 24)
TARGET_HZ = 100e3
TARGET_Q = 4.0
DATASHEET_RES_MOHM = (100, 1000)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        sys.exit(f"trim: {name} is not set")
    return value


def trimmed(runs):
    """Both trims on the section, with the figures to print."""
    result = trim_both(runs.centre, f0_codes=F0_CODES, q_codes=Q_CODES,
                       reference_qcode=Q_REFERENCE, target_hz=TARGET_HZ, target_q=TARGET_Q)
    first = result.first
    figures = {}
    for code in F0_CODES:
        figures[f"f0_code{code}_khz"] = result.probes[(code, Q_REFERENCE)].f0 / 1e3
    for qcode in Q_CODES:
        probe = result.probes[(first.code, qcode)]
        figures[f"q_qcode{qcode}"] = probe.q
        figures[f"f0_qcode{qcode}_khz"] = probe.f0 / 1e3
    figures.update({
        "code_first": first.code,
        "clamped_first": int(first.clamped),
        "f0_fit_khz": first.f0 / 1e3,
        "q_fit": result.q_fit.q,
        "qcode_fit": result.q_fit.code,
        "f0_ratio": result.f0_ratio,
        "stepped": int(result.stepped),
        "code": result.code,
        "clamped": int(result.clamped),
        "qcode": result.qcode,
        "qclamped": int(result.qclamped),
        "f0_khz": result.final.f0 / 1e3,
        "q": result.final.q,
        "centre_gain": result.final.peak,
        "probe_runs": len(result.probes),
    })
    return result, figures


def held_codes():
    """The codes to hold in place of the trims, from SIGNOFF_HOLD_CODE and
    SIGNOFF_HOLD_QCODE, or None where neither is set."""
    texts = [os.environ.get(name, "") for name in ("SIGNOFF_HOLD_CODE", "SIGNOFF_HOLD_QCODE")]
    if not any(texts):
        return None
    try:
        codes = [int(float(text)) for text in texts]
    except ValueError:
        sys.exit(f"trim: held codes must both be integers, not {texts}")
    if any(float(text) != code for text, code in zip(texts, codes)):
        sys.exit(f"trim: held codes must both be integers, not {texts}")
    return tuple(codes)


def main():
    started = time.monotonic()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    (workdir / ".spiceinit").write_text(SPICEINIT)
    source_cap = float(os.environ.get("SIGNOFF_CSRC_FF", SOURCE_CAP_FF))
    source_res = float(os.environ.get("SIGNOFF_RSRC_MOHM", SOURCE_RES_MOHM))
    if not source_res > 0:
        sys.exit(f"trim: source resistance {source_res} Mohm is not positive")

    # A section trimmed elsewhere and held at its codes, for the drift of
    # f0 and Q with temperature or supply between trims
    held = held_codes()
    if held is not None:
        try:
            with SectionRuns(header, netlist, workdir, vdd, source_cap, source_res) as runs:
                resonance = runs.centre(*held)
        except (ValueError, SpiceError) as error:
            sys.exit(f"trim: no run at the held codes: {error}")
        print(f"held_code = {held[0]}")
        print(f"held_qcode = {held[1]}")
        print(f"f0_held_khz = {resonance.f0 / 1e3:.6g}")
        print(f"q_held = {resonance.q:.6g}")
        print(f"trim_s = {time.monotonic() - started:.2f}")
        return

    try:
        with SectionRuns(header, netlist, workdir, vdd, source_cap, source_res) as runs:
            result, figures = trimmed(runs)

            # Q against source resistance at the trimmed codes, for the
            # datasheet, from the nominal front end of the nominal draw only
            if (source_res == SOURCE_RES_MOHM and source_cap == SOURCE_CAP_FF
                    and not os.environ.get("SIGNOFF_SEED", "")):
                figures[f"q_rsrc{source_res:g}meg"] = result.final.q
                for value in DATASHEET_RES_MOHM:
                    figures[f"q_rsrc{value:g}meg"] = runs.centre(
                        result.code, result.qcode, source_res=value).q
    except (ValueError, SpiceError) as error:
        sys.exit(f"trim: no trim at this corner: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"trim_s = {time.monotonic() - started:.2f}")


if __name__ == "__main__":
    main()
