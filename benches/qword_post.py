#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# qword_post.py       Q, f0 and in over the 32 Q codes
# ---------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pisplit.measure import peak_and_q  # noqa: E402
from pisplit.spice import parse_figures, read_wrdata  # noqa: E402

CODES = range(32)


def word_figures(q, f0, in_v):
    """Figures of the Q word from Q, f0 (Hz) and in (V) at each code.

    The step is the mean ratio of Q from one code to the next. The word
    steps R1, and the damping, 1/(f0 Q), is linear in R1, so its largest
    distance from the least-squares line is given in steps of that line.
    """
    codes = sorted(q)
    if codes != sorted(f0) or codes != sorted(in_v) or len(codes) < 3:
        raise ValueError("Q, f0 and in must be given at the same three or more codes")
    code = np.array(codes, dtype=float)
    quality = np.array([q[c] for c in codes], dtype=float)
    centre = np.array([f0[c] for c in codes], dtype=float)
    level = np.array([in_v[c] for c in codes], dtype=float)
    if (quality <= 0).any() or (centre <= 0).any():
        raise ValueError("Q and f0 must be positive")

    # damping against the code
    if not (np.diff(quality) > 0).all():
        raise ValueError("Q does not rise with the code")
    damping = 1 / (centre * quality)
    slope, offset = np.polyfit(code, damping, 1)
    residual = damping - (offset + slope * code)

    ratio = quality[-1] / quality[0]
    return {
        "q_step_pct": 100 * (ratio ** (1 / (code[-1] - code[0])) - 1),
        "damping_error_lsb": float(np.max(np.abs(residual)) / abs(slope)),
        "f0_moved_pct": float(100 * (centre.max() - centre.min()) / centre.mean()),
        "in_moved_mv": float(1e3 * (level.max() - level.min())),
    }


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    names = [f"in_v_qcode{code}" for code in CODES]
    q, f0, in_v = {}, {}, {}
    try:
        logged = parse_figures((run / "run.log").read_text(), names=names)
        for code in CODES:
            if f"in_v_qcode{code}" not in logged:
                raise ValueError(f"run.log has no in_v_qcode{code}")
            in_v[code] = logged[f"in_v_qcode{code}"]
            frequency, gain = read_wrdata(run / f"qword_{code}.txt", 1)
            resonance = peak_and_q(frequency, gain)
            q[code] = resonance.q
            f0[code] = resonance.f0
        figures = word_figures(q, f0, in_v)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"qword_post: {error}")

    lines = [f"q_qcode{code} = {q[code]:.4f}" for code in CODES]
    lines += [f"f0_qcode{code}_khz = {f0[code] / 1e3:.3f}" for code in CODES]
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
