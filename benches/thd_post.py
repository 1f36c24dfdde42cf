#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd_post.py         OUTPA distortion from the thd bench's record
# ---------------------------------------------------------------------------

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisplit.measure import thd  # noqa: E402
from pisplit.spice import parse_figures, read_wrdata  # noqa: E402

PERIODS = 10


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = parse_figures((run / "run.log").read_text())
    if "thd_f0_khz" not in figures:
        sys.exit("thd_post: run.log has no thd_f0_khz")
    time, current = read_wrdata(run / "outpa_thd.txt", 1)
    value = thd(time, current, figures["thd_f0_khz"] * 1e3, periods=PERIODS)
    print(f"thd_pct = {value:.4f}")


if __name__ == "__main__":
    main()
