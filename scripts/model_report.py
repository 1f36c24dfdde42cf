#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_report.py     the section model at every corner file
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pisplit.model import (CODES, Q_REFERENCE, ModelError, at_qcode, fit,  # noqa: E402
                           input_noise_a_rthz, load_corner, predict, production_trims,
                           q_budget, q_per_b, q_spread_trimmed_3sigma_pct, thd_pct)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_lowrc")
BUDGET_CODES = (0, 31)
THD_PEAK = 0.4              # of IBIAS

# Printed parameters: name, attribute, scale
PARAMETERS = [
    ("ibias_ua",          "ibias",         1e6),
    ("gm_rb",             "gm_rb",         1),
    ("r1_kohm",           "r1",            1e-3),
    ("r2_kohm",           "r2",            1e-3),
    ("r1_over_r2",        "r1_over_r2",    1),
    ("b0",                "b0",            1),
    ("b_pole_mhz",        "b_pole_hz",     1e-6),
    ("a0",                "a0",            1),
    ("a_pole_mhz",        "a_pole_hz",     1e-6),
    ("g_outpb_us",        "g_outpb",       1e6),
    ("c1_offset_ff",      "c1_offset",     1e15),
    ("c1_step_ff",        "c1_step",       1e15),
    ("c2_offset_ff",      "c2_offset",     1e15),
    ("c2_step_ff",        "c2_step",       1e15),
    ("c2_c1_step",        "c2_c1_step",    1),
    ("c2_in_offset_ff",   "c2_in_offset",  1e15),
    ("c2_in_step_ff",     "c2_in_step",    1e15),
    ("c2_amp_offset_ff",  "c2_amp_offset", 1e15),
    ("c2_amp_step_ff",    "c2_amp_step",   1e15),
    ("c_in_fixed_ff",     "c_in_fixed",    1e15),
    ("c_r1_ff",           "c_r1",          1e15),
    ("c_amp_fixed_ff",    "c_amp_fixed",   1e15),
    ("fit_error_pct",     "fit_error_pct", 1),
]


def number(value, scale):
    if value is None:
        return "missing"
    value *= scale
    return "inf" if math.isinf(value) else f"{value:.5g}"


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------

def report(name, path, draws):
    corner = load_corner(path)
    section = fit(corner)
    trims = production_trims(section)
    trimmed = at_qcode(section, trims.qcode)
    f0, q = predict(section)
    budgets = {code: q_budget(section, corner, code) for code in BUDGET_CODES}
    thd_amp = thd_pct(trimmed, corner, trims.code, THD_PEAK * section.ibias, parts=("amp",))
    thd = thd_pct(trimmed, corner, trims.code, THD_PEAK * section.ibias)
    noise = input_noise_a_rthz(trimmed, corner, trims.code)

    print(f"== {name} ({path})")
    for label, attribute, scale in PARAMETERS:
        print(f"   {label:<22} {number(getattr(section, attribute), scale)}")
    clamped = "clamped" if trims.clamped else "not clamped"
    qclamped = "clamped" if trims.qclamped else "not clamped"
    stepped = ", one step from the fit's" if trims.stepped else ""
    reference = f"q at Q code {Q_REFERENCE}"
    print(f"   trimmed code           {trims.code} ({clamped})")
    print(f"   trimmed Q code         {trims.qcode} ({qclamped}{stepped})")
    print(f"   trimmed f0_khz         {trims.final.f0 / 1e3:.3f}")
    print(f"   trimmed q              {trims.final.q:.4f}")
    print(f"   {reference:<22} {section.centre(trims.first.code).q:.4f} "
          f"(code {trims.first.code})")
    print(f"   q at codes 0, 31       {q[0]:.4f}, {q[-1]:.4f} (Q code {Q_REFERENCE})")
    print(f"   f0 ratio of the Q code {trims.f0_ratio:.4f}")
    print(f"   q_per_b                {q_per_b(trimmed, trims.code):.3f}")

    # budget
    titles = " ".join(f"{f'code {code}':>8}" for code in BUDGET_CODES)
    print(f"   sigma of Q (%)         {titles}")
    groups = []
    for budget in budgets.values():
        groups += [group for group in budget if group not in groups and group != "total"]
    for group in groups + ["total"]:
        cells = [f"{budgets[code][group]:8.3f}" if group in budgets[code] else f"{'':8}"
                 for code in BUDGET_CODES]
        print(f"     {group:<20} {' '.join(cells)}")
    spread = 3 * max(budget["total"] for budget in budgets.values())
    print(f"   q_spread_3sigma_pct    {spread:.3f} (untrimmed)")
    print(f"   q_spread_trimmed_3sigma_pct "
          f"{q_spread_trimmed_3sigma_pct(section, corner, draws=draws):.3f} (after both trims, {draws} draws)")
    print(f"   thd_amp_pct            {thd_amp:.4f} (trimmed codes, OUTPA peak "
          f"{THD_PEAK} IBIAS, amp curve alone)")
    print(f"   thd_pct                {thd:.4f} (the same, amp curve and the swing at in)")
    print(f"   in_pa_rthz             {noise * 1e12:.4f} (trimmed codes, 100 kHz)")
    print()
    return q, trims.first.code


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def plot(curves, paths, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    codes = list(range(CODES))
    for name, (q, code) in curves.items():
        line, = axes.plot(codes, q, label=name)
        axes.plot(code, q[code], "o", color=line.get_color())
    axes.set_xlabel("trim code")
    axes.set_ylabel("Q")
    axes.set_xlim(0, CODES - 1)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    axes.set_title(f"Q against trim code from the model at Q code {Q_REFERENCE}, dots at the "
                   "f0 trim's code", fontsize=10)
    folder = paths[0].parent.resolve()
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    names = ", ".join(path.name for path in paths)
    figure.text(0.5, 0.01, f"Corner files in {shown}: {names}", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the section model at every corner file.")
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "model_q.png")
    parser.add_argument("--draws", type=int, default=200,
                        help="mismatch draws for the trimmed Q spread (default: 200)")
    arguments = parser.parse_args()

    paths = {name: arguments.cases / f"model_{name}.json" for name in CORNERS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        sys.exit("model_report: missing corner file " + ", ".join(missing))

    curves, failed = {}, []
    for name, path in paths.items():
        try:
            curves[name] = report(name, path, arguments.draws)
        except ModelError as error:
            print(f"model_report: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        sys.exit(f"model_report: no figures for {', '.join(failed)}; no plot written")
    plot(curves, list(paths.values()), arguments.plot)
    print(f"wrote {arguments.plot}")


if __name__ == "__main__":
    main()
