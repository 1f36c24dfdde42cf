#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_bias.py           bias and source block schematics
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Units and sizes
# ---------------------------------------------------------------------------

# Matched units (W, L, fingers). The nMOS unit is the core's.
NMOS_UNIT    = (1.65, 6, 2)
PMOS_UNIT    = (8, 4, 1)
RES_UNIT     = (0.69, 4.7)

# Bias core, each side at 2.5 IBIAS, composites two units deep
BIAS_SERIES  = 2
P_SIDE_PAR   = 5        # pMOS strings per side
N_1X_PAR     = 3        # nMOS 1x strings
N_2X_PAR     = 12       # nMOS 2x strings, K = 4
RB_STRINGS   = 3
RB_UNITS     = 39.5     # per string, the half as two units in parallel
RC_UNITS     = 6
CASC_2X      = 6        # cascodes of the 2x side

# Sources, every IBIAS a 2 x 2 composite of the pMOS unit
SRC_SERIES   = 2
SRC_PAR      = 2
RX_UNITS     = 30
RS_UNITS     = 112
RM_UNITS     = 10
TAIL_UNITS   = 7        # 6 IBIAS for the core, one for the vcasn replica
TAIL_UNIT    = (16, 4, 1)   # tail and tail reference unit
RCN_UNITS    = 78       # lift of the vcasn replica above the tail
CASC_N       = (20, 1, 2)   # the core's cascode

# Schematic grid
PITCH_X      = 120
PITCH_Y      = 160
GROUP_GAP    = 200

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}"""

JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


# ---------------------------------------------------------------------------
# Sheet
# ---------------------------------------------------------------------------

class Sheet:
    """An xschem sheet of devices whose pins are tied by labels."""

    def __init__(self, name, title, ports):
        self.lines = [HEADER, f"T {{{name}  {title}}} -200 -400 0 0 0.4 0.4 {{}}"]
        self.labels = 0
        for order, net in enumerate(ports):
            self.lines.append(f"C {{devices/iopin.sym}} -180 {-200 + 20 * order} 0 0 "
                              f"{{name=p{order} lab={net}}}")
        self.x = 0
        self.y = 0

    def label(self, x, y, net, flip):
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")
        self.labels += 1

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, name, model, size, x, y, drain, gate, source, body):
        width, length, fingers = size
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"W={width}\nL={length}\nnf={fingers}\nmult=1\n{JUNCTIONS}\n"
                          f"model={model}\nspiceprefix=X\n}}")
        top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, body, 1)

    def resistor(self, name, x, y, plus, minus):
        width, length = RES_UNIT
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"W={width}\nL={length}\nmodel=res_high_po\nspiceprefix=X\n"
                          "mult=1\n}")
        self.label(x, y - 30, plus, 1)
        self.label(x, y + 30, minus, 1)
        self.label(x - 20, y, "vss", 0)

    # groups, each placed below the last with a title and a sizing note
    def group(self, title, note, rows):
        if self.y:
            self.y += GROUP_GAP
        self.text(0, self.y, title, 0.25)
        self.text(0, self.y + 25, note)
        self.y += 120
        origin = self.y
        self.y += PITCH_Y * rows
        return origin

    def composite(self, base, model, size, strings, series, drain, gate, source, body,
                  title, note):
        """Strings of units in series, named base + string letter + position,
        position 1 at the drain."""
        origin = self.group(title, note, series)
        for string in range(strings):
            letter = chr(ord("A") + string)
            for position in range(series):
                top = drain if position == 0 else f"{base.lower()}_{letter.lower()}{position}"
                bottom = (source if position == series - 1
                          else f"{base.lower()}_{letter.lower()}{position + 1}")
                self.mos(f"{base}{letter}{position + 1}", model, size,
                         string * PITCH_X, origin + position * PITCH_Y,
                         top, gate, bottom, body)

    def devices(self, title, note, rows):
        """rows: (name, model, size, drain, gate, source, body) in one row."""
        origin = self.group(title, note, 1)
        for column, (name, model, size, drain, gate, source, body) in enumerate(rows):
            self.mos(name, model, size, column * PITCH_X, origin, drain, gate, source, body)

    def string(self, base, units, plus, minus, title, note, per_row=20):
        """units in series; a half unit is two units in parallel at the minus end."""
        whole = int(units)
        half = units - whole > 0
        count = whole + (1 if half else 0)
        rows = (count + 1 + per_row - 1) // per_row
        origin = self.group(title, note, rows)
        nets = [plus] + [f"{base.lower()}_{index}" for index in range(1, count)] + [minus]
        for index in range(whole):
            self.resistor(f"{base}{index + 1}", (index % per_row) * PITCH_X,
                          origin + (index // per_row) * PITCH_Y, nets[index], nets[index + 1])
        if half:
            for part in range(2):
                index = whole + part
                self.resistor(f"{base}H{part + 1}", (index % per_row) * PITCH_X,
                              origin + (index // per_row) * PITCH_Y,
                              nets[whole], nets[whole + 1])

    def text_block(self):
        return "\n".join(self.lines) + "\n"


# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------

def bias_sheet():
    sheet = Sheet("pisplit_bias.sch", "constant-gm bias, K = 4",
                  ["vdd", "vss", "vbp", "vcasp"])
    sheet.text(0, -330, "Edit scripts/gen_bias.py and rerun it rather than this file.\n"
               "Each side runs at 2.5 IBIAS in composites two units deep, for "
               "matching. K = 4 puts\nabout 115 mV across R_B at tt, so the "
               "threshold offsets of the two sides move IBIAS\nhalf as much as "
               "with K = 2. gm*R_B falls as the inversion level rises with IBIAS, "
               "more\nso at K = 4, so the 1x side runs at 5/3 of the core "
               "unit's current density: the\ncore unit's gm against the denser "
               "bias unit rises with IBIAS, and R1/R2 holds from\n0.9 uA (ss, "
               "-40 C) to 2.2 uA (ss, 85 C, low R). Every pMOS composite, here "
               "and in the\nsources, is two units deep, so the mirror gain to "
               "the sources is exact.", 0.25)

    unit = PMOS_UNIT
    cascode = (PMOS_UNIT[0] * P_SIDE_PAR, PMOS_UNIT[1], 1)
    sheet.composite("MP1", "pfet_01v8", unit, P_SIDE_PAR, BIAS_SERIES, "mid1", "vbp",
                    "vdd", "vdd", "pMOS mirror, 1x side",
                    "2 x 5 W 8 / L 4 units: the sources' density at 2.5 IBIAS; "
                    "the fifth string sets the 1x side's density\nand adds area "
                    "to the mirror, whose offset moves IBIAS most")
    sheet.composite("MP2", "pfet_01v8", unit, P_SIDE_PAR, BIAS_SERIES, "mid2", "vbp",
                    "vdd", "vdd", "pMOS mirror, 2x side (diode through MC2)",
                    "same composite as the 1x side")
    sheet.devices("pMOS cascodes", "W 40 / L 4 at 2.5 IBIAS, the density of the "
                  "W 16 source cascodes at IBIAS, so the mirror VDS matches the "
                  "sources'", [
                      ("MC1", "pfet_01v8", cascode, "ncas", "vcasp", "mid1", "vdd"),
                      ("MC2", "pfet_01v8", cascode, "vbp", "vcasp", "mid2", "vdd")])

    sheet.string("RC", RC_UNITS, "ncas", "vbn", "cascode gate lift",
                 "6 units at 2.5 IBIAS lift ncas above vbn and split the room "
                 "under vbp between the 2x stack and its cascode,\nboth over "
                 "VDSAT at 1.62 V and 85 C with low R")
    sheet.composite("MN1", "nfet_01v8", NMOS_UNIT, N_1X_PAR, BIAS_SERIES, "vbn", "vbn",
                    "vss", "vss", "nMOS 1x side",
                    "2 x 3 core units: W/L of 1.5 units at 2.5 IBIAS, 5/3 of the "
                    "core's density, which holds gm*R_B\nagainst the core at K = 4")
    sheet.devices("2x cascode", "W 6.6 / L 1, six in parallel, in weak inversion "
                  "for a low VDSAT. Its threshold follows the bias core's, so\n"
                  "the lift alone sets the 2x stack's VDS. Without it the 2x drain "
                  "follows vdd through vbp.", [
                      (f"MNC2{chr(ord('A') + index)}", "nfet_01v8", (6.6, 1, 2),
                       "vbp", "ncas", "x2", "vss") for index in range(CASC_2X)])
    sheet.composite("MN2", "nfet_01v8", NMOS_UNIT, N_2X_PAR, BIAS_SERIES, "x2", "vbn",
                    "nrb", "vss", "nMOS 2x side",
                    "2 x 12 core units: W/L of six units at 2.5 IBIAS (K = 4)")
    for string in range(RB_STRINGS):
        letter = chr(ord("A") + string)
        sheet.string(f"RB{letter}", RB_UNITS, "nrb", "vss", f"R_B, string {letter}",
                     "three strings of 39.5 units in parallel (13.2 units) set IBIAS "
                     "near 1.3 uA, the R1 unit so R1/R2 holds")

    sheet.devices("cascode gate", "MW1 W 1.3 / L 4 diode: the mirror VDS clears "
                  "VDSAT at -40 C. MNW W 1.32 / L 6 at vbn, 0.8 of a core unit,\nso that "
                  "at the 1x side's 5/3 density it still feeds 4/3 IBIAS into MW1. At "
                  "1.62 V and 85 C\nMNW runs in light triode, which only "
                  "lowers its current.", [
                      ("MW1", "pfet_01v8", (1.3, 4, 1), "vcasp", "vcasp", "vdd", "vdd"),
                      ("MNW", "nfet_01v8", (1.32, 6, 2), "vcasp", "vbn", "vss", "vss")])

    sheet.devices("start-up", "MSU W 0.42 / L 8: weak pull-up, tens of nA once vbn "
                  "is up. MSD, MSK, MSKC W 1 / L 1 switches.\nMSKC also pulls vcasp "
                  "down, because a high vcasp holds the cascodes off at zero current.", [
                      ("MSU", "pfet_01v8", (0.42, 8, 1), "kick", "vbn", "vdd", "vdd"),
                      ("MSD", "nfet_01v8", (1, 1, 1), "kick", "vbn", "vss", "vss"),
                      ("MSK", "nfet_01v8", (1, 1, 1), "vbp", "kick", "vss", "vss"),
                      ("MSKC", "nfet_01v8", (1, 1, 1), "vcasp", "kick", "vss", "vss")])
    return sheet.text_block()


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def source(sheet, name, out, cascode_width=16, note=""):
    sheet.composite(f"MP{name}", "pfet_01v8", PMOS_UNIT, SRC_PAR, SRC_SERIES,
                    f"s{name.lower()}", "vbp", "vdd", "vdd", f"source {name}",
                    "2 x 2 W 8 / L 4 units, IBIAS: the bias core's composite")
    sheet.devices(f"cascode {name}", note or f"W {cascode_width} / L 4, wide for "
                  "headroom at 1.62 V", [
                      (f"MC{name}", "pfet_01v8", (cascode_width, 4, 1), out, "vcasp",
                       f"s{name.lower()}", "vdd")])


def sources_sheet():
    sheet = Sheet("pisplit_sources.sch", "core current sources and levels",
                  ["vdd", "vss", "vbp", "vcasp", "amp", "outpb", "outpa", "outm", "tail",
                   "vref", "vret", "vcasn"])
    sheet.text(0, -330, "Edit scripts/gen_bias.py and rerun it rather than this file.",
               0.25)

    # core sources
    source(sheet, "AMP", "amp")
    for name, out in (("PB1", "outpb"), ("PB2", "outpb"), ("PA1", "outpa"),
                      ("PA2", "outpa"), ("M1", "outm"), ("M2", "outm"), ("M3", "outm"),
                      ("M4", "outm")):
        source(sheet, name, out)

    # tail reference and tail
    for name in ("T1", "T2", "T3"):
        source(sheet, name, "tailgate")
    sheet.string("RM", RM_UNITS, "tailgate", "tailref", "tail cascode gate",
                 "10 units at 3 IBIAS hold the tail cascode gate above tailref")
    rows = []
    for suffix in ("", "2", "3"):
        rows += [(f"MTCR{suffix}", "nfet_01v8", TAIL_UNIT, "tailref", "tailgate",
                  "tailmidr", "vss"),
                 (f"MTBR{suffix}", "nfet_01v8", TAIL_UNIT, "tailmidr", "tailref", "vss",
                  "vss")]
    sheet.devices("tail reference, 3 units", "W 16 / L 4, low VDSAT and long for "
                  "matching; three units at IBIAS for input noise", rows)
    rows = []
    for index in range(1, TAIL_UNITS + 1):
        rows += [(f"MTC{index}", "nfet_01v8", TAIL_UNIT, "tail", "tailgate", "tailmid",
                  "vss"),
                 (f"MTB{index}", "nfet_01v8", TAIL_UNIT, "tailmid", "tailref", "vss",
                  "vss")]
    sheet.devices(f"tail, {TAIL_UNITS} units", f"{TAIL_UNITS} cascoded units: 6 IBIAS for "
                  "the core and one IBIAS that the vcasn replica returns to the tail", rows)

    # core cascode gate
    sheet.composite("MPCN", "pfet_01v8", PMOS_UNIT, 4, 4, "vcasn", "vbp", "vdd", "vdd",
                    "vcasn source",
                    "4 x 4 composite at IBIAS with no cascode: vcasn reaches 1.32 V at 1.62 V, "
                    "85 C and low R, where a cascode\nfalls into triode. Its conductance, "
                    "seen from the tail, lowers B, so the composite is four units deep.")
    sheet.devices("vcasn replica", "diode copy of one core cascode at IBIAS, so vcasn "
                  "less the cascodes' VGS puts every pair drain\nRCN times IBIAS above "
                  "the tail. It hangs from the tail, so the pair's VDS holds while the "
                  "tail swings\nwith amp (a fixed vcasn doubles THD at tt).", [
                      ("MCNR", "nfet_01v8", CASC_N, "vcasn", "vcasn", "cnlift", "vss")])
    sheet.string("RCN", RCN_UNITS, "cnlift", "tail", "pair drain lift",
                 f"{RCN_UNITS} units at IBIAS, about 0.27 V at tt: the pair's gm/ID is within "
                 "2% of its saturated value,\nand in keeps room for the OUTPB cascode and "
                 "its swing")

    # vref and level
    sheet.composite("MPR", "pfet_01v8", PMOS_UNIT, SRC_PAR, SRC_SERIES, "shift", "vbp",
                    "vdd", "vdd", "vref source",
                    "2 x 2 composite at IBIAS with no cascode, which the lift above "
                    "vref leaves no room for;\nit stays over VDSAT at 1.62 V and 85 C")
    sheet.string("RX", RX_UNITS, "shift", "vref", "vret lift",
                 f"{RX_UNITS} units lift shift above vref so in sits 0.45 V above the "
                 "tail at tt")
    sheet.devices("vref replica", "two core units in parallel at IBIAS put the tail "
                  "one bias-core drop under level,\nso it sits lowest where IBIAS "
                  "is highest", [
                      ("MR", "nfet_01v8", NMOS_UNIT, "vref", "vref", "level", "vss"),
                      ("MR2", "nfet_01v8", NMOS_UNIT, "vref", "vref", "level", "vss")])
    sheet.string("RS", RS_UNITS, "level", "vss", "level",
                 "112 units set the tail near 0.26 V at -40 C")
    sheet.devices("level clamp", "low-VT W 20 / L 0.5 diode: takes the level over at "
                  "85 C, where IBIAS times R doubles,\nand holds the tail at 0.24 V or more "
                  "(sf, low R). At W 40 the tail fell to 0.22 V there, the tail\ncascode "
                  "kept 12 mV of margin, and B lost 2.5%.", [
                      ("MCL", "nfet_01v8_lvt", (20, 0.5, 1), "level", "level", "vss",
                       "vss")])
    sheet.devices("vref filter", "W 10 / L 15 gate capacitors, 2.3 pF on vref, "
                  "filter bias noise", [
                      ("MCV1", "nfet_01v8", (10, 15, 1), "vss", "vref", "vss", "vss"),
                      ("MCV2", "nfet_01v8", (10, 15, 1), "vss", "vref", "vss", "vss")])

    # vret follower
    source(sheet, "F1", "follow")
    sheet.devices("vret follower", "MF1 low-VT W 40 / L 1: weak inversion, so its gate "
                  "fits under vdd with a source\nat 0.7 V. MF2 W 2.2 / L 16: long sink "
                  "of the flipped follower,\nwide enough that follow leaves its "
                  "feed cascode VDS at 2.5 uA.", [
                      ("MF1", "nfet_01v8_lvt", (40, 1, 1), "follow", "shift", "vret",
                       "vss"),
                      ("MF2", "nfet_01v8", (2.2, 16, 1), "vret", "follow", "vss", "vss")])
    return sheet.text_block()


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write the bias and source schematics.")
    parser.add_argument("--out", type=Path, default=ROOT / "xschem",
                        help="output folder (default: xschem/)")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "pisplit_bias.sch").write_text(bias_sheet())
    (args.out / "pisplit_sources.sch").write_text(sources_sheet())


if __name__ == "__main__":
    main()
