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

# Cascode half-unit: one finger of the W 20 / L 1 cascode, without gate
# contacts; the gates are joined by a poly bus below the row.
set casc [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set casc w 10
dict set casc l 1
dict set casc nf 1
dict set casc guard 0
dict set casc topc 0
dict set casc botc 0

# Dummy cascodes keep the generator's gate contact below, tied to the ring
set casc_dummy $casc
dict set casc_dummy botc 1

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

array set drain_net {M1A xd M1B1 xm M1B2 xm M2A xa M2B1 xb M2B2 xb}
array set gate_net  {M1A amp M1B1 amp M1B2 amp M2A vref M2B1 vref M2B2 vref}
array set output_net {M1A amp_top M1B1 outm M1B2 outm M2A outpa M2B1 outpb M2B2 outpb}

# Cascode cell, centred over the pair half-unit's gate. Its source faces the
# row's ends as the pair's does; the generator's strips sit 0.645 um either
# side of the gate.
set casc_y      6.0
set casc_centre 5.13
set casc_sd     0.645
set casc_diff_bot [expr {$casc_y + $casc_centre - 5.0}]
set casc_diff_top [expr {$casc_y + $casc_centre + 5.0}]
set casc_half_x 0.79
set bus_y       5.6
set bus_half    0.2

# Tracks on metal2, centre heights. Each track spans only the devices on
# its net. The pair's drains run on metal1 up to the inner tracks, every
# strip to the xd track so that the six drains see one length, and the
# cascodes' sources come down to them. The cascodes' drains run up to the
# output tracks. M1A's cascode drains into a second amp track at the top,
# which metal3 ties to the amp track below the row.
set track_half 0.2
array set track_y {tail 1.7 xb 2.5 xa 3.3 xm 4.1 xd 4.9 vcasn 5.6
                   outpb 17.6 outpa 18.4 outm 19.2 amp_top 20.0 amp -1.0 vref -2.0}
set pair_top   [expr {$track_y(xd) + $track_half}]
set stack_top  [expr {$track_y(amp_top) + $track_half}]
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
    if {$name eq "dummy"} {
        set instance dummy_$i
    } elseif {$i < $count / 2} {
        set instance ${name}_left
    } else {
        set instance ${name}_right
    }
    box ${x0}um 0um ${x0}um 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $instance {*}$half
    gate_tab [expr {$x0 + $gate_x}] $tab_y

    # cascode above, lower left at the box; the dummy's gate contact adds
    # 0.465 um below its diffusion
    set cx [expr {$x0 + $gate_x - $casc_half_x}]
    if {$name eq "dummy"} {
        set cy [expr {$casc_y - 0.465}]
        box ${cx}um ${cy}um ${cx}um ${cy}um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 casc_$instance {*}$casc_dummy
    } else {
        box ${cx}um ${casc_y}um ${cx}um ${casc_y}um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 casc_$instance {*}$casc
    }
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
        set casc_source [expr {$gate - $casc_sd}]
        set casc_drain  [expr {$gate + $casc_sd}]
    } else {
        set source [expr {$x0 + $sd_right}]
        set drain  [expr {$x0 + $sd_left}]
        set casc_source [expr {$gate + $casc_sd}]
        set casc_drain  [expr {$gate - $casc_sd}]
    }

    # Dummies: every terminal to the ring. The cascode's gate contact sits
    # below its diffusion and reaches the pair dummy's source strip.
    if {$name eq "dummy"} {
        foreach x [list $source $drain] {
            rect m1 [expr {$x - 0.115}] $diff_bot [expr {$x + 0.115}] $ring_top
        }
        rect m1 [expr {$gate - 0.15}] $ring_bot [expr {$gate + 0.15}] [expr {$tab_y + 0.145}]
        foreach x [list $casc_source $casc_drain] {
            rect m1 [expr {$x - 0.115}] [expr {$casc_diff_bot + 0.5}] [expr {$x + 0.115}] $ring_top
        }
        set pad_y [expr {$casc_diff_bot - 0.25}]
        rect m1 [expr {$gate - 0.15}] [expr {$track_y(vcasn) - 0.15}] [expr {$gate + 0.15}] $pad_y
        rect m1 [expr {min($gate, $source) - 0.115}] [expr {$track_y(vcasn) - 0.15}] \
            [expr {max($gate, $source) + 0.115}] [expr {$track_y(vcasn) + 0.15}]
        continue
    }

    # pair source to the tail track
    rect m1 [expr {$source - 0.115}] $diff_bot [expr {$source + 0.115}] $tail_top
    via1 $source $track_y(tail)
    lappend reach(tail) $source

    # pair drain up to its inner track
    set net $drain_net($name)
    rect m1 [expr {$drain - 0.115}] $diff_bot [expr {$drain + 0.115}] $pair_top
    via1 $drain $track_y($net)
    lappend reach($net) $drain

    # pair gate down to its track
    set gnet $gate_net($name)
    set bottom [expr {$gnet eq "amp" ? $track_y(amp) - $track_half : $stack_bot}]
    rect m1 [expr {$gate - 0.15}] $bottom [expr {$gate + 0.15}] [expr {$tab_y + 0.145}]
    via1 $gate $track_y($gnet)
    lappend reach($gnet) $gate

    # cascode source down to the same inner track
    rect m1 [expr {$casc_source - 0.115}] [expr {$track_y($net) - $track_half}] \
        [expr {$casc_source + 0.115}] [expr {$casc_diff_bot + 0.5}]
    via1 $casc_source $track_y($net)
    lappend reach($net) $casc_source

    # cascode drain up to its output track
    set onet $output_net($name)
    rect m1 [expr {$casc_drain - 0.115}] [expr {$casc_diff_top - 0.5}] [expr {$casc_drain + 0.115}] \
        [expr {$track_y($onet) + $track_half}]
    via1 $casc_drain $track_y($onet)
    lappend reach($onet) $casc_drain

    # cascode gate down to the poly bus
    rect poly [expr {$gate - 0.5}] [expr {$bus_y - $bus_half}] [expr {$gate + 0.5}] $casc_diff_bot
    lappend reach(bus) $gate
}

# ---------------------------------------------------------------------------
# Cascode gate bus
# ---------------------------------------------------------------------------

# The poly bus joins the cascode gates under the vcasn track and is
# contacted up to it between the cells, clear of the source strips.
set xs [lsort -real $reach(bus)]
rect poly [expr {[lindex $xs 0] - 0.5}] [expr {$bus_y - $bus_half}] \
    [expr {[lindex $xs end] + 0.5}] [expr {$bus_y + $bus_half}]
foreach x [lrange $xs 0 end-1] {
    set x [expr {$x + $pitch / 2}]
    rect li   [expr {$x - 0.085}] [expr {$bus_y - 0.165}] [expr {$x + 0.085}] [expr {$bus_y + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$bus_y - 0.085}] [expr {$x + 0.085}] [expr {$bus_y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$bus_y - 0.085}] [expr {$x + 0.085}] [expr {$bus_y + 0.085}]
    via1 $x $track_y(vcasn)
    lappend reach(vcasn) $x
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

set amp_link [expr {[lsearch $row M1A] * $pitch + 1.6}]
lappend reach(amp_top) $amp_link
lappend reach(amp) $amp_link

foreach net {tail xb xa xm xd vcasn outpb outpa outm amp_top amp vref} {
    set xs [lsort -real $reach($net)]
    set left($net) [expr {[lindex $xs 0] - 0.3}]
    set y $track_y($net)
    rect m2 $left($net) [expr {$y - $track_half}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $track_half}]
}

# metal3 from the top amp track down to the amp track, at the left M1A cell
set x $amp_link
foreach y [list $track_y(amp_top) $track_y(amp)] {
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    sky130::via2_draw
}
rect m3 [expr {$x - 0.3}] [expr {$track_y(amp) - 0.3}] [expr {$x + 0.3}] [expr {$track_y(amp_top) + 0.3}]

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
incr index
foreach net {vcasn xa xb} {
    port_label $net m2 [expr {$left($net) + 0.05}] $track_y($net) $index
    incr index
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
cd $out
writeall force
gds write pisplit_core.gds
quit -noprompt
