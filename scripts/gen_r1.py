#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_r1.py             R1 string and Q word schematic
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

from gen_bias import RES_UNIT, Sheet

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Units and sizes
# ---------------------------------------------------------------------------

# R1 is the R_B unit throughout, so the head resistance ratios out. The
# whole string, code 31, must leave positive damping for a +3.5 sigma pair
# at the highest-Q crossing (sf, high R and C, -40 C) with a 1 Gohm source,
# which sets the fixed count. One unit moves Q about 2% near Q = 4, and the
# LSB of 1.5 units (a half unit is two in parallel) leaves about 16 codes
# under the high-Q corners for the pair's spread. Q = 4 falls near code 18
# at tt.
FIXED_UNITS = 96
LSB_UNITS   = 1.5
BITS        = 5

# Every node of the word sits at vret's level, 0.61 V at ss_cold and 0.83 V
# at ss_hot_lowrc, where a standard-VT switch has under 0.1 V of overdrive
# at 1.62 V. The switches are low-VT and wide: about 20 ohm at ss_cold and
# 130 ohm at ss_hot_lowrc, under a tenth of an LSB, since a closed switch
# adds its R_on whatever its weight.
SWITCH      = ("nfet_01v8_lvt", (80, 0.15, 16))
INVERTER_N  = ("nfet_01v8", (0.42, 0.15, 1))
INVERTER_P  = ("pfet_01v8", (0.84, 0.15, 1))


# ---------------------------------------------------------------------------
# Sheet
# ---------------------------------------------------------------------------

def schematic(fixed):
    pins = [f"qtrim{bit}" for bit in reversed(range(BITS))]
    sheet = Sheet("pisplit_r1.sch", "R1 string and Q word",
                  ["p", "m", "vdd", "vss"] + pins)
    sheet.text(0, -330, "Edit scripts/gen_r1.py and rerun it rather than this file.\n"
               f"{fixed} fixed res_high_po units of W {RES_UNIT[0]} / L {RES_UNIT[1]} "
               f"from p, then the Q word's groups of {LSB_UNITS:g} to "
               f"{LSB_UNITS * 2 ** (BITS - 1):g} units\n"
               "toward m (vret). A high qtrim bit opens its switch and keeps its "
               f"group in R1, so code {2 ** BITS - 1}\nis the whole string and the "
               "highest Q.", 0.25)

    # fixed part
    sheet.string("RF", fixed, "p", "word0", "fixed string",
                 f"{fixed} units from in, which carry the signal swing")

    # switched groups, the LSB next to the fixed part
    switch_model, switch_size = SWITCH
    for bit in range(BITS):
        top = f"word{bit}"
        bottom = "m" if bit == BITS - 1 else f"word{bit + 1}"
        units = LSB_UNITS * 2 ** bit
        sheet.string(f"RW{bit}", units, top, bottom, f"Q word, bit {bit}",
                     f"{units:g} units, shorted while qtrim{bit} is low")
        sheet.devices(f"switch and inverter, bit {bit}",
                      "switch W 80 / L 0.15 low-VT in 16 fingers; minimum inverter", [
                          (f"MS{bit}", switch_model, switch_size, top, f"short{bit}",
                           bottom, "vss"),
                          (f"MIN{bit}", INVERTER_N[0], INVERTER_N[1], f"short{bit}",
                           f"qtrim{bit}", "vss", "vss"),
                          (f"MIP{bit}", INVERTER_P[0], INVERTER_P[1], f"short{bit}",
                           f"qtrim{bit}", "vdd", "vdd")])
    return sheet.text_block()


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Write the R1 string and Q word schematic.")
    parser.add_argument("--units", type=int, default=FIXED_UNITS,
                        help="fixed units in series (default %(default)s)")
    parser.add_argument("--out", type=Path, default=ROOT / "xschem" / "pisplit_r1.sch",
                        help="output schematic (default: xschem/pisplit_r1.sch)")
    args = parser.parse_args()
    if args.units < 1:
        parser.error("--units must be at least 1")

    args.out.write_text(schematic(args.units))
    print(f"{args.out}: {args.units} fixed units and a {BITS}-bit word")


if __name__ == "__main__":
    main()
