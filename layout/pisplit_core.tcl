# ---------------------------------------------------------------------------
# pisplit_core.tcl          common-centroid split-pair core layout
# ---------------------------------------------------------------------------

set out build/layout
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via1 centred on a point, with its metal pads
proc via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um \
        [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc port_label {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Half-unit: one finger of the W 1.65 / L 6 unit. The generator rounds each
# half of the width to the 5 nm grid, so it draws W 0.83 and the unit
# extracts as 1.66 um.
set half [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set half w 0.825
dict set half l 6
dict set half nf 1
dict set half guard 0
dict set half topc 0
dict set half botc 0

# Device cell as the generator places it, lower left at the box
set cell_width 6.58
set pitch      7.0
set sd_left    0.145
set sd_right   6.435
set gate_x     3.29
set diff_bot   0.13
set diff_top   0.96

# The generator's gate contact runs the whole 6 um of the gate and costs
# about 1 fF each to substrate, so each gate is contacted by a small poly
# tab below its centre instead, which keeps amp light.
set tab_y      -0.3

# Row, left to right. Each device's two halves sit mirrored about the row's
# centre. Of the orders that do so, this one best matches the mean squared
# distance from the centre of M1B to that of M1A and of M2B to that of M2A
# (within one pitch squared), so a quadratic gradient moves both 1:2 ratios
# least.
set row {dummy M2B1 M2A M2B2 M1B1 M1A M1B2 M1B2 M1A M1B1 M2B2 M2A M2B1 dummy}

array set drain_net {M1A amp M1B1 outm M1B2 outm M2A outpa M2B1 outpb M2B2 outpb}
array set gate_net  {M1A amp M1B1 amp M1B2 amp M2A vref M2B1 vref M2B2 vref}

# Tracks on metal2, centre heights. Each track spans only the devices on
# its net. The output drains run on metal1 up to the OUTPA track, so that
# M2A and M2B have strips of one length, each crossing the tail track and
# the other output's track; the OUTM strips run on to their own track.
# M1A's drain runs down to the amp track, beside its own gate.
set track_half 0.2
array set track_y {tail 1.7 outpb 2.5 outpa 3.3 outm 4.1 amp -1.0 vref -2.0}
set pair_top   [expr {$track_y(outpa) + $track_half}]
set stack_top  [expr {$track_y(outm) + $track_half}]
set stack_bot  [expr {$track_y(vref) - $track_half}]
set tail_top   [expr {$track_y(tail) + $track_half}]
set amp_bot    [expr {$track_y(amp) - $track_half}]
set row_width  [expr {([llength $row] - 1) * $pitch + $cell_width}]

# Tap ring centre line
set ring_left  -1.0
set ring_right [expr {$row_width + 1.0}]
set ring_bot   [expr {$stack_bot - 1.0}]
set ring_top   [expr {$stack_top + 1.0}]

load pisplit_core
cellname delete (UNNAMED)

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Poly tab below the gate with its contact, local interconnect and metal1
proc gate_tab {x y} {
    rect poly [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] 0.05
    rect li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

set count [llength $row]
for {set i 0} {$i < $count} {incr i} {
    set name [lindex $row $i]
    set x0 [expr {$i * $pitch}]
    box ${x0}um 0um ${x0}um 0um
    if {$name eq "dummy"} {
        set instance dummy_$i
    } elseif {$i < $count / 2} {
        set instance ${name}_left
    } else {
        set instance ${name}_right
    }
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $instance {*}$half
    gate_tab [expr {$x0 + $gate_x}] $tab_y
}

# ---------------------------------------------------------------------------
# Sources, drains and gates
# ---------------------------------------------------------------------------

for {set i 0} {$i < $count} {incr i} {
    set name [lindex $row $i]
    set x0 [expr {$i * $pitch}]
    set gate [expr {$x0 + $gate_x}]

    # Sources face the row's ends, drains its centre
    if {$i < $count / 2} {
        set source [expr {$x0 + $sd_left}]
        set drain  [expr {$x0 + $sd_right}]
    } else {
        set source [expr {$x0 + $sd_right}]
        set drain  [expr {$x0 + $sd_left}]
    }

    # Dummies: every terminal to the ring
    if {$name eq "dummy"} {
        foreach x [list $source $drain] {
            rect m1 [expr {$x - 0.115}] $diff_bot [expr {$x + 0.115}] $ring_top
        }
        rect m1 [expr {$gate - 0.15}] $ring_bot [expr {$gate + 0.15}] [expr {$tab_y + 0.145}]
        continue
    }

    rect m1 [expr {$source - 0.115}] $diff_bot [expr {$source + 0.115}] $tail_top
    via1 $source $track_y(tail)
    lappend reach(tail) $source

    set net $drain_net($name)
    if {$net eq "amp"} {
        rect m1 [expr {$drain - 0.115}] $amp_bot [expr {$drain + 0.115}] $diff_top
    } else {
        set top [expr {$net eq "outm" ? $stack_top : $pair_top}]
        rect m1 [expr {$drain - 0.115}] $diff_bot [expr {$drain + 0.115}] $top
    }
    via1 $drain $track_y($net)
    lappend reach($net) $drain

    set net $gate_net($name)
    set bottom [expr {$net eq "amp" ? $amp_bot : $stack_bot}]
    rect m1 [expr {$gate - 0.15}] $bottom [expr {$gate + 0.15}] [expr {$tab_y + 0.145}]
    via1 $gate $track_y($net)
    lappend reach($net) $gate
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

# OUTPA and OUTPB share one span
set reach(outpa) [concat $reach(outpa) $reach(outpb)]
set reach(outpb) $reach(outpa)

foreach net {tail outpb outpa outm amp vref} {
    set xs [lsort -real $reach($net)]
    set left($net) [expr {[lindex $xs 0] - 0.3}]
    set y $track_y($net)
    rect m2 $left($net) [expr {$y - $track_half}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $track_half}]
}

# ---------------------------------------------------------------------------
# Substrate tap ring
# ---------------------------------------------------------------------------

# Each side: p+ tap, its contacts, local interconnect and metal1
proc ring_side {x1 y1 x2 y2} {
    rect psd  [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect li   [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect psc  [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect m1   [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
}
ring_side $ring_left  $ring_bot $ring_right $ring_bot
ring_side $ring_left  $ring_top $ring_right $ring_top
ring_side $ring_left  $ring_bot $ring_left  $ring_top
ring_side $ring_right $ring_bot $ring_right $ring_top

# ---------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------

set index 1
foreach net {amp outpa outpb outm vref tail} {
    port_label $net m2 [expr {$left($net) + 0.05}] $track_y($net) $index
    incr index
}

# vss on a metal1 tab inside the ring, clear of its contacts
set middle [expr {($ring_bot + $ring_top) / 2}]
rect m1 $ring_left [expr {$middle - 0.2}] [expr {$ring_left + 0.7}] [expr {$middle + 0.2}]
port_label vss m1 [expr {$ring_left + 0.5}] $middle $index

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
cd $out
writeall force
gds write pisplit_core.gds
quit -noprompt
