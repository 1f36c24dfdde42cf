#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_arrays.py         C1 and C2 trim array netlists
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

# ---------------------------------------------------------------------------
# Array plan
# ---------------------------------------------------------------------------

UNIT_SIDE       = 3.52      # um, square cap_mim_m3_1 unit, tt trims near code 13
FIXED_LSB       = 24
SEGMENT_BITS    = 5
SWITCH_LENGTH   = 0.15      # um
SWITCH_PER_UNIT = 0.55      # um of switch width per capacitor unit

# Fixed C2 units that balance the capacitance at in and amp which the code
# does not scale (source, R1, junctions, bottom plates, core gates and the
# OUTPB cascode's drain). The count splits Q's tilt over the 32 codes between
# tt, where it falls with the code, and ss_hot_lowrc, where it rises (qcodes
# bench).
COMPENSATION_UNITS = 18

ARRAYS = {
    "pisplit_c1": {"units_per_lsb": 4, "bottom": "vss", "compensated": False,
                   "ports": "in vss trim4 trim3 trim2 trim1 trim0"},
    "pisplit_c2": {"units_per_lsb": 7, "bottom": "amp", "compensated": True,
                   "ports": "in amp vss trim4 trim3 trim2 trim1 trim0"},
}

# ---------------------------------------------------------------------------
# Parasitic estimates
# ---------------------------------------------------------------------------

# Per unit, from a Magic extraction (sky130A technology, nominal) of a 10 by
# 10 block of the kit's cap_mim_m3_1 generator cell with 3.75 um units on its
# 6.81 um pitch. The plate-to-plate coupling outside the capm area is not in
# the device model. The bottom-plate figure is the metal3 sheet under one
# pitch, so it scales with the pitch area, and the other two with the edge.
EXTRACTED_SIDE   = 3.75
EXTRACTED_PITCH  = 6.81
TOP_BOTTOM_FF    = 1.76
TOP_SUBSTRATE_FF = 0.11
BOTTOM_SHEET_FF  = 0.57

# Wires, metal2 0.3 um wide at 17.5 aF/um2 and 37.76 aF/um of edge (sky130A
# Magic technology, extract section)
METAL2_AREA      = 17.5
METAL2_PERIMETER = 37.76
WIRE_WIDTH       = 0.3
SEGMENT_LINK_UM  = 20       # segment plates to their switches
SWITCH_BUS_UM    = 50       # switch drains along the array edge to in


def wire_ff(length):
    return (length * WIRE_WIDTH * METAL2_AREA
            + 2 * (length + WIRE_WIDTH) * METAL2_PERIMETER) / 1000


def unit_estimates(side):
    edge = side / EXTRACTED_SIDE
    pitch = side + EXTRACTED_PITCH - EXTRACTED_SIDE
    return {"top_bottom": TOP_BOTTOM_FF * edge,
            "top_substrate": TOP_SUBSTRATE_FF * edge,
            "bottom_sheet": BOTTOM_SHEET_FF * (pitch / EXTRACTED_PITCH) ** 2}


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------

RULE = "* " + "-" * 75

SWITCH = (
    "{name} in trim{bit} segment{bit} vss sky130_fd_pr__nfet_01v8 L={length:g} "
    "W={width:g} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' "
    "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n"
    "+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' "
    "sa=0 sb=0 sd=0 mult=1 m=1"
)

GROUNDED_PLATES = """\
* Bottom plates on vss, so their sheet capacitance is shorted. Switches sit
* between in and the top plates, so an off segment loads in with nothing but
* its switch's drain.
"""

FLOATING_PLATES = """\
* Bottom plates form one metal3 sheet on amp, switched units or not, so an
* off segment never floats in series with amp and the sheet's capacitance is
* fixed. An off segment leaves amp loaded only by its switch's source and its
* top plates' own parasitics, in series with the unit.
"""

UNIT_NOTE = """\
* Unit cap_mim_m3_1 {side:g} um square, sized so that tt trims to code 12.
* Estimates per unit, from a Magic extraction of the kit's MIM generator
* cell: {top_bottom:.3f} fF between the plates outside the capm area and
* {top_substrate:.3f} fF from the top plate to the substrate{sheet}.
"""

COMPENSATION = """\
* Fixed capacitance at in and amp that the code does not scale would make Q
* move with the code. These units hold Q over the 32 codes.
"""


def title(text):
    return [RULE, f"* {text}", RULE]


def unit(name, top, bottom, side):
    return (f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 "
            f"W={side:g} L={side:g} MF=1 m=1")


def group(prefix, count, top, bottom, side, estimate):
    lines = [unit(f"XC{prefix}{index:03d}", top, bottom, side)
             for index in range(count)]
    label = prefix.rstrip("_")
    lines.append("* plate estimates")
    if bottom == "vss":
        plates = estimate["top_bottom"] + estimate["top_substrate"]
        lines.append(f"CP{label} {top} vss {count * plates:.3f}f")
    else:
        lines.append(f"CP{label} {top} {bottom} "
                     f"{count * estimate['top_bottom']:.3f}f")
        lines.append(f"CT{label} {top} vss "
                     f"{count * estimate['top_substrate']:.3f}f")
    return lines


def netlist(name, plan, side, compensation):
    per_lsb = plan["units_per_lsb"]
    bottom = plan["bottom"]
    extra = compensation if plan["compensated"] else 0
    units = per_lsb * (FIXED_LSB + 2 ** SEGMENT_BITS - 1) + extra
    estimate = unit_estimates(side)
    banner = f"{name}.spice".ljust(26)
    width = round(SWITCH_PER_UNIT * per_lsb, 3)

    lines = [RULE,
             f"* {banner}{name[-2:].upper()} trim array, generated by "
             "scripts/gen_arrays.py",
             RULE, "", f".subckt {name} {plan['ports']}", ""]
    lines.append(GROUNDED_PLATES if bottom == "vss" else FLOATING_PLATES)
    sheet = ("" if bottom == "vss" else
             f",\n* and {estimate['bottom_sheet']:.3f} fF from the bottom-plate "
             "sheet to the substrate")
    lines.append(UNIT_NOTE.format(side=side, sheet=sheet, **estimate))

    lines += title(f"Fixed part, {FIXED_LSB} LSB")
    lines += group("F", FIXED_LSB * per_lsb, "in", bottom, side, estimate)
    lines.append("")

    if extra:
        lines += title(f"Compensation, {extra} units")
        lines.append(COMPENSATION)
        lines += group("K", extra, "in", bottom, side, estimate)
        lines.append("")

    for bit in range(SEGMENT_BITS):
        lsb = 2 ** bit
        lines += title(f"Segment {bit}, {lsb} LSB on trim{bit}")
        lines += group(f"S{bit}_", lsb * per_lsb, f"segment{bit}", bottom,
                       side, estimate)
        lines.append(f"* link to the switches, {SEGMENT_LINK_UM} um of metal2")
        lines.append(f"CL{bit} segment{bit} vss {wire_ff(SEGMENT_LINK_UM):.3f}f")
        lines.append(f"* switches, W {width:g} um each for R_on C under 3 ns at ss_hot "
                     "(in at 0.82 V, vdd 1.62 V)")
        lines += [SWITCH.format(name=f"XMS{bit}_{index:02d}", bit=bit,
                                length=SWITCH_LENGTH, width=width)
                  for index in range(lsb)]
        lines.append("")

    lines += title("Wiring estimates")
    lines.append(f"* switch drain bus, {SWITCH_BUS_UM} um of metal2")
    lines.append(f"CBUS in vss {wire_ff(SWITCH_BUS_UM):.3f}f")
    if bottom != "vss":
        lines.append(f"* bottom-plate sheet, {units} units")
        lines.append(f"CSHEET amp vss {units * estimate['bottom_sheet']:.3f}f")
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines), units


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Write the C1 and C2 trim array netlists.")
    parser.add_argument("--side", type=float, default=UNIT_SIDE,
                        help="unit capacitor side in um (default %(default)s)")
    parser.add_argument("--compensation", type=int, default=COMPENSATION_UNITS,
                        help="fixed C2 units that balance the fixed "
                        "capacitance (default %(default)s)")
    parser.add_argument("--out", type=Path,
                        default=Path(__file__).resolve().parent.parent / "spice",
                        help="output folder (default: the spice folder)")
    args = parser.parse_args()
    if args.side < 1.0:
        parser.error("--side is below the capm.1 minimum width of 1 um")
    if args.compensation < 0:
        parser.error("--compensation must not be negative")

    args.out.mkdir(parents=True, exist_ok=True)
    for name, plan in ARRAYS.items():
        text, units = netlist(name, plan, args.side, args.compensation)
        path = args.out / f"{name}.spice"
        path.write_text(text)
        print(f"{path}: {units} capacitor units, "
              f"{2 ** SEGMENT_BITS - 1} switches")


if __name__ == "__main__":
    main()
