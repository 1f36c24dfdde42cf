#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_qtrim.py          Q word cascode segments schematic
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

from gen_bias import Sheet

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Units and sizes
# ---------------------------------------------------------------------------

# One cascode unit (W, L, fingers). The core's M2A and M2B cascodes are built
# of the same finger, so every split below is a count ratio. W 0.5 keeps the
# finger width off the 0.42 um model bin edge. L 4 trades the segments'
# drain-induced threshold shift (a segment into outpa carries about 4% more
# than one into in) against the gate capacitance on xa, whose pole moves f0
# with the code (0.30% over the word at tt with L 4, 0.39% with L 6).
CASCODE_UNIT  = (0.5, 4, 1)
UNITS_PER_ISS = 172     # units on one pair unit's current: LSB = 1/172
BITS          = 4
POOL          = 2 ** BITS - 1
FIXED_XB      = 8       # units from M2B's drain to outpa, so code 8 gives B = 2
CODE_CENTRE   = 8

MAIN_M2A      = UNITS_PER_ISS - POOL           # in pisplit_core, xa to outpa
MAIN_M2B      = 2 * UNITS_PER_ISS - FIXED_XB   # in pisplit_core, xb to in
MAIN_DC       = UNITS_PER_ISS - POOL           # DC pool, xd to vdd

TAIL_UNIT     = (16, 4, 1)                     # the sources' tail unit
SWITCH        = (0.42, 0.15, 1)


def cascode(units):
    width, length, _ = CASCODE_UNIT
    return (round(width * units, 2), length, units)


# ---------------------------------------------------------------------------
# Sheet
# ---------------------------------------------------------------------------

def qtrim_sheet():
    sheet = Sheet("pisplit_qtrim.sch", "Q word, steered cascode segments",
                  ["vdd", "vss", "in", "outpa", "xa", "xb", "vcasn", "tailref",
                   "tailgate", "qtrim3", "qtrim2", "qtrim1", "qtrim0"])
    sheet.text(0, -330, "Edit scripts/gen_qtrim.py and rerun it rather than this file.\n"
               f"Every cascode is the W {CASCODE_UNIT[0]} / L {CASCODE_UNIT[1]} unit "
               f"finger, {UNITS_PER_ISS} of them on one pair unit's current\n"
               f"(M2A: {MAIN_M2A} main + {POOL} here; M2B: {MAIN_M2B} main + "
               f"{FIXED_XB} here), so the LSB is 1/{UNITS_PER_ISS}\nof B's unit "
               "at every corner. Segments into outpa carry about 4% more than\n"
               "those into in (drain-induced threshold shift), which L 4 holds "
               "against the pole on xa.", 0.25)

    # signal pool
    for bit in range(BITS):
        size = cascode(2 ** bit)
        sheet.devices(f"signal pool, bit {bit}",
                      f"{2 ** bit} LSB from M2A's drain: into in when qtrim{bit} is "
                      "high, into outpa when low", [
                          (f"MSI{bit}", "nfet_01v8", size, "in", f"set{bit}", "xa",
                           "vss"),
                          (f"MSA{bit}", "nfet_01v8", size, "outpa", f"clear{bit}", "xa",
                           "vss")])
    sheet.devices("fixed part", f"{FIXED_XB} LSB of M2B's current into outpa, "
                  f"against the {CODE_CENTRE} LSB the pool puts into in at code "
                  f"{CODE_CENTRE}", [
                      ("MXB", "nfet_01v8", cascode(FIXED_XB), "outpa", "vcasn", "xb",
                       "vss")])

    # DC pool
    sheet.devices("DC pool sink", "copy of one cascoded tail unit, about IBIAS "
                  "with no signal", [
                      ("MDC", "nfet_01v8", TAIL_UNIT, "xd", "tailgate", "xdm", "vss"),
                      ("MDB", "nfet_01v8", TAIL_UNIT, "xdm", "tailref", "vss", "vss")])
    sheet.devices("DC pool main", f"{MAIN_DC} units to vdd, the density of M2A's "
                  "cascode, so xd sits at xa", [
                      ("MDM", "nfet_01v8", cascode(MAIN_DC), "vdd", "vcasn", "xd",
                       "vss")])
    for bit in range(BITS):
        size = cascode(2 ** bit)
        sheet.devices(f"DC pool, bit {bit}",
                      f"{2 ** bit} LSB steered against the signal pool, so the DC "
                      "drawn from in holds at every code", [
                          (f"MDI{bit}", "nfet_01v8", size, "in", f"clear{bit}", "xd",
                           "vss"),
                          (f"MDA{bit}", "nfet_01v8", size, "outpa", f"set{bit}", "xd",
                           "vss")])

    # gate switches
    for bit in range(BITS):
        pin, inverse = f"qtrim{bit}", f"qtrim{bit}_n"
        sheet.devices(f"gate switches, bit {bit}",
                      "inverter, then set and clear lines each at vcasn through a "
                      "transmission gate or at vss through a pull-down", [
                          (f"MIN{bit}", "nfet_01v8", SWITCH, inverse, pin, "vss", "vss"),
                          (f"MIP{bit}", "pfet_01v8", SWITCH, inverse, pin, "vdd", "vdd"),
                          (f"MTSN{bit}", "nfet_01v8", SWITCH, f"set{bit}", pin, "vcasn",
                           "vss"),
                          (f"MTSP{bit}", "pfet_01v8", SWITCH, f"set{bit}", inverse,
                           "vcasn", "vdd"),
                          (f"MPS{bit}", "nfet_01v8", SWITCH, f"set{bit}", inverse, "vss",
                           "vss"),
                          (f"MTCN{bit}", "nfet_01v8", SWITCH, f"clear{bit}", inverse,
                           "vcasn", "vss"),
                          (f"MTCP{bit}", "pfet_01v8", SWITCH, f"clear{bit}", pin,
                           "vcasn", "vdd"),
                          (f"MPC{bit}", "nfet_01v8", SWITCH, f"clear{bit}", pin, "vss",
                           "vss")])
    return sheet.text_block()


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write the Q word schematic.")
    parser.add_argument("--out", type=Path, default=ROOT / "xschem",
                        help="output folder (default: xschem/)")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "pisplit_qtrim.sch").write_text(qtrim_sheet())


if __name__ == "__main__":
    main()
