#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# step_post.py        OUTPA step decay, and Q, from the step benches
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisplit.measure import peak_and_q, step_decay  # noqa: E402
from pisplit.spice import parse_figures, read_wrdata  # noqa: E402

STEP_AT = 20e-6

# Early deviation of the nominal section (centre gain 7, Q 4, f0 100 kHz)
# 10 us after the step, as a share of the input step current.
EARLY_SHARE = 0.8


def codes(text):
    if "-" in text:
        first, last = (int(part) for part in text.split("-"))
        return list(range(first, last + 1))
    return [int(part) for part in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description="Step decay at each code.")
    parser.add_argument("--codes", type=codes, required=True,
                        help="codes as 0-31 or 0,31")
    parser.add_argument("--q", action="store_true",
                        help="also read the AC records and print q at each code")
    args = parser.parse_args()
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        figures = parse_figures((run / "run.log").read_text(),
                                names=("input_step_na",))
        if "input_step_na" not in figures:
            raise ValueError("run.log has no input_step_na")
        expected = EARLY_SHARE * abs(figures["input_step_na"]) * 1e-9

        lines = []
        for code in args.codes:
            if args.q:
                frequency, gain = read_wrdata(run / f"ac_{code}.txt", 1)
                lines.append(f"q_code{code} = {peak_and_q(frequency, gain).q:.4f}")
            time, current = read_wrdata(run / f"step_{code}.txt", 1)
            result = step_decay(time, current, STEP_AT, expected)
            lines.append(f"early_na_code{code} = {result.early * 1e9:.3f}")
            lines.append(f"decay = {result.decay:.5f}")
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"step_post: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
