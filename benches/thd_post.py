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
PEAK_SHARE = 0.4            # of IBIAS
PEAK_TOLERANCE = 0.03


def thd_pct(run, log_text):
    """OUTPA THD in % from the deck's log and record in folder run."""
    names = ("thd_f0_khz", "outpa_peak_ua", "ibias_ua")
    figures = parse_figures(log_text, names=names)
    for name in names:
        if name not in figures:
            raise ValueError(f"the log has no {name}")

    # The distortion only counts at the row's output level
    target = PEAK_SHARE * figures["ibias_ua"]
    if abs(figures["outpa_peak_ua"] / target - 1) > PEAK_TOLERANCE:
        raise ValueError(f"OUTPA peak {figures['outpa_peak_ua']:.4f} uA is "
                         f"not within 3% of {target:.4f} uA")
    time, current = read_wrdata(pathlib.Path(run) / "outpa_thd.txt", 1)
    return thd(time, current, figures["thd_f0_khz"] * 1e3, periods=PERIODS)


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        value = thd_pct(run, (run / "run.log").read_text())
    except (ValueError, OSError, RuntimeError) as error:
        sys.exit(f"thd_post: {error}")
    print(f"thd_pct = {value:.4f}")


if __name__ == "__main__":
    main()
