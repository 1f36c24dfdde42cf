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

# Pool finger (W, L, fingers). M2A's cascode in the core is 157 of these and
# the pool here 15, so the LSB is 1/172 of one pair unit's current at every
# corner. W 0.5 keeps the finger width off the 0.42 um model bin edge. L 6
# holds the drain-induced threshold shift between a finger into outpa and one
# into in to about 3%; the gate capacitance it puts on xa moves f0 by about
# 0.3% over the word.
POOL_FINGER   = (0.5, 6, 1)
FINGERS_M2A   = 172
BITS          = 4
POOL          = 2 ** BITS - 1
MAIN_M2A      = FINGERS_M2A - POOL             # in pisplit_core, xa to outpa
MAIN_DC       = FINGERS_M2A - POOL             # DC pool, xd to vdd

# Core finger (W, L, fingers) of the M1A, M1B and M2B cascodes: L 1 keeps the
# drain capacitance on in small, and W 1.2 gives the density at which their
# inner drains sit within 5 mV of xa. M2B's cascode is 46 of them, and the one
# here sends 1/46 of M2B's current (7.5 LSB) to outpa, so that code 8 gives
# B = 2: the drain-induced shift of the segments makes up the other 0.5 LSB.
CORE_FINGER   = (1.2, 1, 1)
FINGERS_M2B   = 46
DIVERTED      = 1
CODE_CENTRE   = 8

TAIL_UNIT     = (16, 4, 1)                     # the sources' tail unit
SWITCH        = (0.42, 0.15, 1)


def fingers(finger, count):
    width, length, _ = finger
    return (round(width * count, 3), length, count)


def cascode(count):
    return fingers(POOL_FINGER, count)


# ---------------------------------------------------------------------------
# Sheet
# ---------------------------------------------------------------------------

def qtrim_sheet():
    sheet = Sheet("pisplit_qtrim.sch", "Q word, steered cascode segments",
                  ["vdd", "vss", "in", "outpa", "xa", "xb", "vcasn", "tailref",
                   "tailgate", "qtrim3", "qtrim2", "qtrim1", "qtrim0"])
    sheet.text(0, -330, "Edit scripts/gen_qtrim.py and rerun it rather than this file.\n"
               f"Pool fingers W {POOL_FINGER[0]} / L {POOL_FINGER[1]}: M2A's cascode "
               f"is {MAIN_M2A} in the core and {POOL} here, so the LSB is\n"
               f"1/{FINGERS_M2A} of M2A's current at every corner. M2B's cascode is "
               f"{FINGERS_M2B} core fingers\n(W {CORE_FINGER[0]} / L {CORE_FINGER[1]}), "
               f"{DIVERTED} of them here into outpa.", 0.25)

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
    sheet.devices("fixed part", f"{DIVERTED} of M2B's {FINGERS_M2B} cascode fingers "
                  f"into outpa, against the {CODE_CENTRE} LSB the pool puts into in "
                  f"at code {CODE_CENTRE}", [
                      ("MXB", "nfet_01v8", fingers(CORE_FINGER, DIVERTED), "outpa",
                       "vcasn", "xb", "vss")])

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
