#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_qtrim.py          Q word cascode segments schematic
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

from gen_bias import PITCH_X, PITCH_Y, Sheet

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Units and sizes
# ---------------------------------------------------------------------------

# Every cascode finger is its own single-finger instance. The kit's process
# corners shift a device by its total width, so a W 78.5 / nf 157 device
# carries 23% less per finger than a W 0.5 / nf 1 one at ff and -40 C (and
# 36% less at sf), while identical instances hold the counts at every corner.

# Pool finger (W, L, fingers): M2A's cascode is 172 of them, one in the core,
# 156 here to outpa and the 15 of the pool, so the LSB is 1/172 of M2A's
# current. W 0.42 / L 8 puts xa within 11 mV of the other inner drains at
# every corner (the core cascodes are W 20 / L 1 per pair unit), keeps a
# finger into in within 3% of one into outpa, whose drain sits 0.2 V higher,
# and its gate capacitance on xa moves f0 by 0.35% over the word at tt.
POOL_FINGER   = (0.42, 8, 1)
FINGERS_M2A   = 172
CORE_M2A      = 1
BITS          = 4
POOL          = 2 ** BITS - 1
MAIN_M2A      = FINGERS_M2A - POOL - CORE_M2A
MAIN_DC       = FINGERS_M2A - POOL

# Core finger of M2B's cascode: 45 of them at the density of the other core
# cascodes (W 20 / L 1 for each pair unit), two in the core, 42 here into in
# and one here into outpa. That one takes 2/45 of M2A's current (7.6 LSB)
# against the 8 LSB the pool puts into in at code 8. With its drain 0.2 V
# higher it carries 8% more than a finger into in. One finger in 45 centres
# OUTPB over OUTPA at code 8 on 2 over the five corners, where 46 put it at
# 2.019 at ss_hot_lowrc and 44 at 1.982 at ss_cold. L 1 keeps the drain
# capacitance on in small.
CORE_FINGER   = (0.87, 1, 1)
FINGERS_M2B   = 45
CORE_M2B      = 2
DIVERTED      = 1
MAIN_M2B      = FINGERS_M2B - CORE_M2B - DIVERTED
CODE_CENTRE   = 8

TAIL_UNIT     = (16, 4, 1)                     # the sources' tail unit
SWITCH        = (0.42, 0.15, 1)
PER_ROW       = 26


# ---------------------------------------------------------------------------
# Sheet
# ---------------------------------------------------------------------------

def array(sheet, base, count, finger, drain, gate, source, title, note):
    """count identical instances base1, base2, ... in rows under one title."""
    rows = (count + PER_ROW - 1) // PER_ROW
    origin = sheet.group(title, note, rows)
    for index in range(count):
        sheet.mos(f"{base}{index + 1}", "nfet_01v8", finger,
                  (index % PER_ROW) * PITCH_X, origin + (index // PER_ROW) * PITCH_Y,
                  drain, gate, source, "vss")


def qtrim_sheet():
    sheet = Sheet("pisplit_qtrim.sch", "Q word and the OUTPA and OUTPB cascodes",
                  ["vdd", "vss", "in", "outpa", "xa", "xb", "vcasn", "tailref",
                   "tailgate", "qtrim3", "qtrim2", "qtrim1", "qtrim0"])
    sheet.text(0, -330, "Edit scripts/gen_qtrim.py and rerun it rather than this file.\n"
               f"M2A's cascode: {FINGERS_M2A} fingers W {POOL_FINGER[0]} / L "
               f"{POOL_FINGER[1]}, {CORE_M2A} in the core, {MAIN_M2A} here to outpa and "
               f"a pool of {POOL}\nsteered by the word, so the LSB is 1/{FINGERS_M2A} "
               f"of M2A's current. M2B's cascode: {FINGERS_M2B} fingers\nW "
               f"{CORE_FINGER[0]} / L {CORE_FINGER[1]}, {CORE_M2B} in the core, "
               f"{MAIN_M2B} here to in and {DIVERTED} to outpa. Every finger is its own "
               "instance,\nbecause the process corners shift a device by its total "
               "width.", 0.25)

    # M2A and M2B cascodes
    array(sheet, "MA", MAIN_M2A, POOL_FINGER, "outpa", "vcasn", "xa",
          "M2A cascode", f"{MAIN_M2A} of its {FINGERS_M2A} fingers, into outpa")
    array(sheet, "MB", MAIN_M2B, CORE_FINGER, "in", "vcasn", "xb",
          "M2B cascode", f"{MAIN_M2B} of its {FINGERS_M2B} fingers, into in")
    array(sheet, "MX", DIVERTED, CORE_FINGER, "outpa", "vcasn", "xb",
          "M2B cascode, fixed part", f"{DIVERTED} finger into outpa, against the "
          f"{CODE_CENTRE} LSB the pool puts into in at code {CODE_CENTRE}")

    # signal pool
    for bit in range(BITS):
        array(sheet, f"MSI{bit}_", 2 ** bit, POOL_FINGER, "in", f"set{bit}", "xa",
              f"signal pool, bit {bit}, into in", f"{2 ** bit} LSB of M2A's current "
              f"into in while qtrim{bit} is high")
        array(sheet, f"MSA{bit}_", 2 ** bit, POOL_FINGER, "outpa", f"clear{bit}", "xa",
              f"signal pool, bit {bit}, into outpa", "the same fingers' other side")

    # DC pool
    sheet.devices("DC pool sink", "copy of one cascoded tail unit, about IBIAS "
                  "with no signal", [
                      ("MDC", "nfet_01v8", TAIL_UNIT, "xd", "tailgate", "xdm", "vss"),
                      ("MDB", "nfet_01v8", TAIL_UNIT, "xdm", "tailref", "vss", "vss")])
    array(sheet, "MDM", MAIN_DC, POOL_FINGER, "vdd", "vcasn", "xd", "DC pool main",
          f"{MAIN_DC} fingers to vdd, so that xd sits at xa and the DC LSB is the "
          "signal LSB")
    for bit in range(BITS):
        array(sheet, f"MDI{bit}_", 2 ** bit, POOL_FINGER, "in", f"clear{bit}", "xd",
              f"DC pool, bit {bit}, into in", f"{2 ** bit} LSB steered against the "
              "signal pool, so the DC drawn from in holds at every code")
        array(sheet, f"MDA{bit}_", 2 ** bit, POOL_FINGER, "outpa", f"set{bit}", "xd",
              f"DC pool, bit {bit}, into outpa", "the same fingers' other side")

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
