#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# qcodes_post.py      Q and f0 at every code, and their spread
# ---------------------------------------------------------------------------

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisplit.measure import code_spread, peak_and_q  # noqa: E402
from pisplit.spice import read_wrdata  # noqa: E402

CODES = range(32)
REFERENCE = 12              # the code the section is centred on at tt


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    q = {}
    f0 = {}
    try:
        for code in CODES:
            frequency, gain = read_wrdata(run / f"qcodes_{code}.txt", 1)
            resonance = peak_and_q(frequency, gain)
            q[code] = resonance.q
            f0[code] = resonance.f0
        spread = code_spread(q, REFERENCE)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"qcodes_post: {error}")

    for code in CODES:
        print(f"q_code{code} = {q[code]:.4f}")
    for code in CODES:
        print(f"f0_code{code}_khz = {f0[code] / 1e3:.3f}")
    print(f"q_min = {min(q.values()):.4f}")
    print(f"q_max = {max(q.values()):.4f}")
    print(f"q_spread_pct = {spread:.3f}")


if __name__ == "__main__":
    main()
