#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trimmed.py          a section deck at the production trims' codes
# ---------------------------------------------------------------------------

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pisplit.measure import trim_both  # noqa: E402
from pisplit.section import SectionRuns  # noqa: E402
from pisplit.spice import SPICEINIT, SpiceError, parse_figures, run_ngspice  # noqa: E402

DECKS = {"thd": ROOT / "benches" / "thd.sp", "noise": ROOT / "benches" / "noise.sp",
         "ratio": ROOT / "benches" / "ratio.sp"}

# Figures that each deck other than thd prints, every one required
PRINTED = {"noise": ("in_pa_rthz",),
           "ratio": ("ratio_pb_pa", "b_gain", "in_v", "outpa_v", "load_ua",
                     "held_load_ua")}
CODE_PARAMETERS = ("trim_code", "q_code")


def deck_at_codes(text, folder, header, netlist, codes):
    """A deck's text made ready for a run of its own.

    The sign-off's models and cells are included after the title line, the
    deck's own includes are made absolute from its folder, and the
    `.param trim_code` and `.param q_code` lines take the values in codes.
    """
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise ValueError("the deck has no title line")

    seen = {name: 0 for name in CODE_PARAMETERS}
    for index, line in enumerate(lines[1:], 1):
        include = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.I)
        if include and not Path(include.group(1)).is_absolute():
            lines[index] = f".include {(Path(folder) / include.group(1)).resolve()}"
            continue
        parameter = re.fullmatch(r"\.param\s+(\w+)\s*=\s*\S+\s*", line, re.I)
        if parameter and parameter.group(1) in seen:
            name = parameter.group(1)
            value = codes.get(name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise ValueError(f"{name} must be a code, not {value!r}")
            lines[index] = f".param {name} = {value}"
            seen[name] += 1
    for name, count in seen.items():
        if count != 1:
            raise ValueError(f"the deck sets {name} {count} times, not once")

    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def run(kind):
    started = time.monotonic()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    (workdir / ".spiceinit").write_text(SPICEINIT)

    # Both trims on the nominal front end, which the decks use
    with SectionRuns(header, netlist, workdir, vdd) as runs:
        trims = trim_both(runs.centre)
    print(f"code = {trims.code}")
    print(f"qcode = {trims.qcode}")
    print(f"f0_khz = {trims.final.f0 / 1e3:.6g}")
    print(f"q = {trims.final.q:.6g}")

    # The deck at those codes
    deck = DECKS[kind]
    text = deck_at_codes(deck.read_text(), deck.parent, header, netlist,
                         {"trim_code": trims.code, "q_code": trims.qcode})
    log = run_ngspice(text, workdir, "run")
    if kind == "thd":
        import thd_post
        print(f"thd_pct = {thd_post.thd_pct(workdir, log):.4f}")
    else:
        names = PRINTED[kind]
        figures = parse_figures(log, names=names)
        for name in names:
            if name not in figures:
                raise ValueError(f"the {kind} run printed no {name}")
            print(f"{name} = {figures[name]:.6g}")
    print(f"run_s = {time.monotonic() - started:.1f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        sys.exit(f"usage: trimmed.py {'|'.join(DECKS)}")
    try:
        run(sys.argv[1])
    except (ValueError, OSError, SpiceError) as error:
        sys.exit(f"trimmed {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
