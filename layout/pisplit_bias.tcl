# ---------------------------------------------------------------------------
# pisplit_bias.tcl          constant-gm bias layout
# ---------------------------------------------------------------------------

set out build/layout
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Vias centred on a point, with their metal pads
proc via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um \
        [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box [expr {$x - 0.14}]um [expr {$y - 0.14}]um \
        [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

# Source and drain strips on metal1, gate strips, tracks on metal2 and
# trunks on metal3
proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc gate_strip {x y1 y2} {
    rect m1 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

proc track {y x1 x2} {
    rect m2 [expr {min($x1, $x2)}] [expr {$y - 0.2}] [expr {max($x1, $x2)}] [expr {$y + 0.2}]
}

proc trunk {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc port_label {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

proc net_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# One generator cell, centred on a point. Every generator cell is
# symmetric about its own origin.
proc device {generator name cx cy params} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$params
    select cell $name
    set width  [expr {round([magic::i2u [box width]] * 200) / 200.0}]
    set height [expr {round([magic::i2u [box height]] * 200) / 200.0}]
    move to [format %.3f [expr {$cx - $width / 2}]]um [format %.3f [expr {$cy - $height / 2}]]um
    select clear
}

proc mos_params {generator w l} {
    set p [sky130::${generator}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p topc 0
    dict set p botc 0
    return $p
}

# Gate contact on a poly tab below the gate, as in the core. Returns the
# tab's centre height.
proc gate_tab {x poly_bottom} {
    set y [expr {$poly_bottom - 0.3}]
    rect poly [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$poly_bottom + 0.05}]
    rect li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    return $y
}

# A single-finger transistor centred at (cx, cy), source on the left unless
# flipped. Sets the caller's array dev(NAME,s|d|g|bottom|top|tab).
proc transistor {generator name cx cy w l flip} {
    upvar dev dev
    device sky130_fd_pr__$generator $name $cx $cy [mos_params sky130_fd_pr__$generator $w $l]
    set half [expr {$l / 2.0 + 0.145}]
    set drawn [expr {$w / 2.0}]
    set left  [expr {$cx - $half}]
    set right [expr {$cx + $half}]
    if {$flip} {
        set dev($name,s) $right
        set dev($name,d) $left
    } else {
        set dev($name,s) $left
        set dev($name,d) $right
    }
    set dev($name,g)      $cx
    set dev($name,bottom) [expr {$cy - $drawn}]
    set dev($name,top)    [expr {$cy + $drawn}]
    set dev($name,tab)    [gate_tab $cx [expr {$cy - $drawn - 0.13}]]
}

# Terminal of a placed transistor run to a track, with its via
proc to_track {name terminal y} {
    upvar dev dev
    set x $dev($name,$terminal)
    if {$terminal eq "g"} {
        set tab $dev($name,tab)
        gate_strip $x [expr {$y < $tab ? $tab + 0.145 : $tab - 0.145}] $y
    } elseif {$y > $dev($name,top)} {
        strip $x $dev($name,bottom) $y
    } else {
        strip $x $dev($name,top) $y
    }
    via1 $x $y
}

# Dummy: source, drain and gate joined on metal1 to a track
proc tie_dummy {name y} {
    upvar dev dev
    foreach terminal {s d g} {
        to_track $name $terminal $y
    }
}

# Tap ring side: tap diffusion, its contacts, local interconnect and metal1
proc ring_side {tap contact x1 y1 x2 y2} {
    rect $tap    [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect li      [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect $contact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect mcon    [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect m1      [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
}

# Tap strip across a block, on local interconnect alone so that the
# metal1 strips cross it freely; it joins a ring at both ends.
proc tap_strip {tap contact x1 x2 y} {
    rect $tap    $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li      $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

proc ring {tap contact left bottom right top} {
    ring_side $tap $contact $left  $bottom $right $bottom
    ring_side $tap $contact $left  $top    $right $top
    ring_side $tap $contact $left  $bottom $left  $top
    ring_side $tap $contact $right $bottom $right $top
}

load pisplit_bias
cellname delete (UNNAMED)

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Bottom to top: R_B and the cascode gate lift in one row of res_high_po
# units, the nMOS core in two rows, then the pMOS mirror and cascodes in an
# n-well on the left with the low-VT cascodes and the start-up on the right.
# Tracks run on metal2 and the nets between blocks on metal3 trunks.
set ring_left   -1.5
set ring_right  227.5
set ring_bottom 0.0
set ring_top    61.8

# Trunk positions
array set trunk_x {vbp 81.2 vbn 82.0 vcasp 82.8 kick 83.6 ncas 84.4 nrb 30.0}

# ---------------------------------------------------------------------------
# R_B and the cascode gate lift
# ---------------------------------------------------------------------------

# One row of 131 units: a dummy, strings A to C of R_B (39 units in series
# and a half unit as two in parallel), RC1 to RC6, a dummy. The units are
# joined alternately at their top and bottom heads.
set res_pitch  1.17
set res_count  131
set rb_whole   39
set rc_first   124
set rc_units   6
set res_first  1.0
set res_y      8.3
set head_top   [expr {$res_y + 4.4}]
set head_bot   [expr {$res_y - 4.4}]
set link_depth 0.6
array set bus_y {nrb 1.5 ncas 2.3 vbn 3.1}

set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set p l 4.7
dict set p nx $res_count
dict set p guard 0
device sky130_fd_pr__res_high_po_0p69 resistors \
    [expr {$res_first + ($res_count - 1) * $res_pitch / 2}] $res_y $p

proc unit_x {index} {
    global res_first res_pitch
    return [expr {$res_first + $index * $res_pitch}]
}

# Heads joined on metal1, at the top or the bottom
proc link {first last side} {
    global head_top head_bot link_depth
    set x1 [expr {[unit_x $first] - 0.295}]
    set x2 [expr {[unit_x $last] + 0.295}]
    if {$side eq "top"} {
        rect m1 $x1 [expr {$head_top - $link_depth}] $x2 $head_top
    } else {
        rect m1 $x1 $head_bot $x2 [expr {$head_bot + $link_depth}]
    }
}

# Bottom head down to a bus track or to the ring
proc head_down {index y} {
    global head_bot
    set x [unit_x $index]
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$head_bot + 0.5}]
}

# An odd count of whole units leaves the last one's top head free for the
# half unit.
set rb_bases {}
for {set string 0} {$string < 3} {incr string} {
    set base [expr {1 + $string * ($rb_whole + 2)}]
    lappend rb_bases $base
    head_down $base $bus_y(nrb)
    via1 [unit_x $base] $bus_y(nrb)
    for {set j 1} {$j < $rb_whole} {incr j} {
        set index [expr {$base + $j - 1}]
        link $index [expr {$index + 1}] [expr {$j % 2 ? "top" : "bottom"}]
    }
    set last [expr {$base + $rb_whole - 1}]
    link $last [expr {$last + 2}] top
    link [expr {$last + 1}] [expr {$last + 2}] bottom
    head_down [expr {$last + 1}] $ring_bottom
    head_down [expr {$last + 2}] $ring_bottom
}

# RC in series from ncas down to vbn
set rc_last [expr {$rc_first + $rc_units - 1}]
for {set index $rc_first} {$index < $rc_last} {incr index} {
    link $index [expr {$index + 1}] [expr {($index - $rc_first) % 2 ? "bottom" : "top"}]
}
head_down $rc_first $bus_y(ncas)
via1 [unit_x $rc_first] $bus_y(ncas)
head_down $rc_last $bus_y(vbn)
via1 [unit_x $rc_last] $bus_y(vbn)

# Dummy units: both heads on the ring
foreach index [list 0 [expr {$res_count - 1}]] {
    set x [unit_x $index]
    rect m1 [expr {$x - 0.295}] $ring_bottom [expr {$x + 0.295}] $head_top
}

track $bus_y(nrb)  [unit_x 1] [unit_x [lindex $rb_bases end]]
track $bus_y(ncas) [unit_x $rc_first] $trunk_x(ncas)
track $bus_y(vbn)  [unit_x $rc_last] $trunk_x(vbn)

# ---------------------------------------------------------------------------
# nMOS core, 1x and 2x sides
# ---------------------------------------------------------------------------

# Each string of two core units in series is one column, its drain-side
# unit in the upper row. Every unit is two half-width fingers mirrored about
# the column's centre, so that the drains meet there. The 1x strings sit in
# columns 2, 7 and 12 of fifteen, so both sides share one centroid; a dummy
# finger closes each row.

# The generator draws a 0.825 finger as 0.83, so 0.83 is given outright.
set half_w     0.83
set core_l     6
set finger     7.0
set centre     3.29
set n_bottom   16.5
set n_top      20.1
set row_cy(bottom) [expr {$n_bottom + 0.545}]
set row_cy(top)    [expr {$n_top + 0.545}]
array set n_track [list \
    nrb   [expr {$n_bottom - 2.8}] \
    vss   [expr {$n_bottom - 2.0}] \
    gate2 [expr {$n_bottom - 1.2}] \
    gate1 [expr {$n_bottom + 1.8}] \
    inner [expr {$n_bottom + 2.6}] \
    vbn   [expr {$n_top + 1.7}] \
    x2    [expr {$n_top + 2.5}]]

set columns {MN2A MN2B MN1A MN2C MN2D MN2E MN2F MN1B MN2G MN2H MN2I MN2J MN1C MN2K MN2L}

foreach row {bottom top} {
    set cy $row_cy($row)
    transistor nfet_01v8 ND_${row}_left  $centre $cy $half_w $core_l 0
    transistor nfet_01v8 ND_${row}_right [expr {$centre + $finger * (2 * [llength $columns] + 1)}] $cy $half_w $core_l 1
    tie_dummy ND_${row}_left $n_track(vss)
    tie_dummy ND_${row}_right $n_track(vss)
}

set column 0
foreach string $columns {
    set x0 [expr {$finger * (1 + 2 * $column)}]
    set side [expr {[string index $string 2] eq "1" ? "1x" : "2x"}]
    foreach {row position} {top 1 bottom 2} {
        set cy $row_cy($row)
        transistor nfet_01v8 ${string}${position}_left  [expr {$x0 + $centre}] $cy $half_w $core_l 0
        transistor nfet_01v8 ${string}${position}_right [expr {$x0 + $finger + $centre}] $cy $half_w $core_l 1
    }
    foreach half {left right} {
        # upper unit: drain to vbn or x2, source to the string's inner node
        set name ${string}1_$half
        to_track $name d [expr {$side eq "1x" ? $n_track(vbn) : $n_track(x2)}]
        to_track $name s $n_track(inner)
        to_track $name g $n_track(gate1)
        lappend reach([expr {$side eq "1x" ? "vbn" : "x2"}]) $dev($name,d)

        # lower unit: drain to the inner node, source to vss or nrb
        set name ${string}2_$half
        to_track $name d $n_track(inner)
        to_track $name s [expr {$side eq "1x" ? $n_track(vss) : $n_track(nrb)}]
        to_track $name g $n_track(gate2)
        if {$side eq "2x"} {
            lappend reach(nrb) $dev($name,s)
        }
        lappend reach(gate) $dev($name,g)
    }
    track $n_track(inner) [expr {$dev(${string}1_left,s) - 0.13}] [expr {$dev(${string}1_right,s) + 0.13}]
    incr column
}

set xs [lsort -real $reach(gate)]
track $n_track(gate1) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
track $n_track(gate2) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
set xs [lsort -real $reach(vbn)]
track $n_track(vbn) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
set xs [lsort -real $reach(nrb)]
track $n_track(nrb) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
track $n_track(vss) $ring_left $ring_right
via1 $ring_left  $n_track(vss)
via1 $ring_right $n_track(vss)

# x2 runs on to the low-VT cascodes above
set x2_left [expr {[lindex [lsort -real $reach(x2)] 0] - 0.3}]

# ---------------------------------------------------------------------------
# pMOS mirror and cascodes
# ---------------------------------------------------------------------------

# Each string of two mirror units is one column with its cascode unit
# below it, so the 1x and 2x columns carry their cascodes along. Five
# strings a side have no mirror-symmetric order, so a dummy column sits in
# the middle and the order ABBAA-BBABA puts both centroids on it. Every
# unit is W 8 / L 4; the W 40 cascodes are five units in parallel.
set p_pitch 5.0
set p_first 5.0
set p_base  31.1
array set p_cy [list cascode $p_base mirror1 [expr {$p_base + 11.6}] mirror2 [expr {$p_base + 22.4}]]
array set p_track [list \
    vbp_drain [expr {$p_base - 6.8}] \
    ncas      [expr {$p_base - 6.0}] \
    vcasp     [expr {$p_base - 5.2}] \
    mid1      [expr {$p_base + 4.8}] \
    mid2      [expr {$p_base + 5.6}] \
    vbp_low   [expr {$p_base + 6.4}] \
    inner     [expr {$p_base + 16.4}] \
    vbp_high  [expr {$p_base + 17.2}] \
    vdd       [expr {$p_base + 27.2}]]

set p_columns {1A 2A 2B 1B 1C D 2C 2D 1D 2E 1E}

# Dummy columns: the strips from the lowest unit up to vdd run through the
# terminals of the two units above it
foreach {column tag} {0 left 6 middle 12 right} {
    set cx [expr {$p_first + $column * $p_pitch}]
    foreach row {cascode mirror1 mirror2} {
        transistor pfet_01v8 PD_${row}_$tag $cx $p_cy($row) 8 4 0
    }
    tie_dummy PD_cascode_$tag $p_track(vdd)
}

set column 0
foreach string $p_columns {
    incr column
    if {$string eq "D"} {
        continue
    }
    set cx [expr {$p_first + $column * $p_pitch}]
    set side [string index $string 0]
    set letter [string index $string 1]
    set upper MP${side}${letter}2
    set lower MP${side}${letter}1
    set cascode MC${side}_$letter
    transistor pfet_01v8 $upper   $cx $p_cy(mirror2) 8 4 0
    transistor pfet_01v8 $lower   $cx $p_cy(mirror1) 8 4 0
    transistor pfet_01v8 $cascode $cx $p_cy(cascode) 8 4 0

    # vdd side unit, its drain to the string's inner node
    to_track $upper s $p_track(vdd)
    to_track $upper d $p_track(inner)
    to_track $upper g $p_track(vbp_high)

    # drain side unit
    to_track $lower s $p_track(inner)
    to_track $lower d $p_track(mid$side)
    to_track $lower g $p_track(vbp_low)
    track $p_track(inner) [expr {$dev($lower,s) - 0.13}] [expr {$dev($upper,d) + 0.13}]

    # cascode: the 1x side drives ncas, the 2x side is vbp's diode
    to_track $cascode s $p_track(mid$side)
    to_track $cascode d [expr {$side eq "1" ? $p_track(ncas) : $p_track(vbp_drain)}]
    to_track $cascode g $p_track(vcasp)

    lappend reach(mid$side) $dev($lower,d) $dev($cascode,s)
    lappend reach(pgate) $dev($upper,g)
    lappend reach(p$side) $dev($cascode,d)
}

foreach side {1 2} {
    set xs [lsort -real $reach(mid$side)]
    track $p_track(mid$side) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
}
set xs [lsort -real $reach(pgate)]
set p_left  [expr {[lindex $xs 0] - 0.3}]
set p_right [expr {[lindex $xs end] + 0.3}]
track $p_track(vbp_high) $p_left $p_right
track $p_track(vbp_low)  $p_left $p_right
track $p_track(vcasp)    $p_left $trunk_x(vcasp)
track $p_track(ncas)     [expr {[lindex [lsort -real $reach(p1)] 0] - 0.3}] $trunk_x(ncas)
track $p_track(vbp_drain) [expr {[lindex [lsort -real $reach(p2)] 0] - 0.3}] $trunk_x(vbp)

# The three vbp tracks of the block meet on one trunk over the middle dummy
set x [expr {$p_first + 6 * $p_pitch}]
trunk $x $p_track(vbp_drain) $p_track(vbp_high)
foreach y [list $p_track(vbp_drain) $p_track(vbp_low) $p_track(vbp_high)] {
    via2 $x $y
}

# ---------------------------------------------------------------------------
# Cascode gate diode and start-up pull-up, in the same n-well
# ---------------------------------------------------------------------------

# MSU in the mirror's middle row, MW1 in its upper row, both sourced from
# the vdd track. Each reaches its trunk on a short metal2 stub.
transistor pfet_01v8 MSU 72.5 $p_cy(mirror1) 0.42 8 0
transistor pfet_01v8 MW1 71.5 $p_cy(mirror2) 1.3 4 0

set stub(vbn)   [expr {$p_cy(mirror1) - 1.4}]
set stub(kick)  [expr {$p_cy(mirror1) - 2.2}]
to_track MSU s $p_track(vdd)
to_track MSU g $stub(vbn)
to_track MSU d $stub(kick)
track $stub(vbn)  $dev(MSU,g) $trunk_x(vbn)
track $stub(kick) $dev(MSU,d) $trunk_x(kick)

# MW1 is a diode: its drain meets the gate tab
to_track MW1 s $p_track(vdd)
set y $dev(MW1,tab)
strip $dev(MW1,d) $dev(MW1,bottom) $y
rect m1 [expr {$dev(MW1,g) - 0.15}] [expr {$y - 0.145}] [expr {$dev(MW1,d) + 0.115}] [expr {$y + 0.145}]
via1 $dev(MW1,d) $y
track $y $dev(MW1,d) $trunk_x(vcasp)
set stub(vcasp) $y

track $p_track(vdd) 1.0 [expr {$dev(MW1,s) + 0.3}]

# n-well and its tap ring, tied to vdd
set well_left   0.5
set well_right  78.5
set well_bottom [expr {$p_base - 8.1}]
set well_top    [expr {$p_base + 29.2}]
rect nwell $well_left $well_bottom $well_right $well_top
ring nsd nsc [expr {$well_left + 0.5}] [expr {$well_bottom + 0.5}] \
    [expr {$well_right - 0.5}] [expr {$well_top - 0.5}]
via1 [expr {$well_left + 0.5}] $p_track(vdd)

# Every p-diffusion lies within 15 um of an n-tap, so the block also gets
# a tap strip between the mirror rows.
tap_strip nsd nsc [expr {$well_left + 0.5}] [expr {$well_right - 0.5}] [expr {$p_base + 16.6}]

# ---------------------------------------------------------------------------
# Cascodes of the 2x side
# ---------------------------------------------------------------------------

# Twelve W 3.3 / L 1 fingers, mirrored in pairs, sources down to x2
set c_first  87.0
set c_pitch  2.0
set c_cy     [expr {24.7 + 1.78}]
set c_track(ncas) 23.5
set c_track(vbp)  29.0
for {set k 0} {$k < 12} {incr k} {
    set name MNC2_$k
    transistor nfet_01v8 $name [expr {$c_first + $k * $c_pitch + 0.5}] $c_cy 3.3 1 [expr {$k % 2}]
    to_track $name s $n_track(x2)
    to_track $name d $c_track(vbp)
    to_track $name g $c_track(ncas)
    lappend reach(x2) $dev($name,s)
}
set x2_right [expr {[lindex [lsort -real $reach(x2)] end] + 0.3}]
track $n_track(x2)    $x2_left $x2_right
track $c_track(ncas)  $trunk_x(ncas) [expr {$dev(MNC2_11,g) + 0.3}]

# ---------------------------------------------------------------------------
# Start-up and cascode gate sink
# ---------------------------------------------------------------------------

# MNW is W 1.32 / L 6 at vbn, its fingers mirrored about a shared drain;
# MSD, MSK and MSKC are W 1 / L 1 switches.
set s_cy 32.4
array set s_track {vbp 29.0 kick_gate 29.8 vbn 30.6 vss 33.8 vcasp 34.6 kick 35.4}

transistor nfet_01v8 MNW_left  [expr {$c_first + $centre}] $s_cy 0.66 $core_l 0
transistor nfet_01v8 MNW_right [expr {$c_first + $finger + $centre}] $s_cy 0.66 $core_l 1
transistor nfet_01v8 MSD  104.0 $s_cy 1 1 0
transistor nfet_01v8 MSK  107.5 $s_cy 1 1 0
transistor nfet_01v8 MSKC 111.0 $s_cy 1 1 0

foreach name {MNW_left MNW_right} {
    to_track $name d $s_track(vcasp)
    to_track $name g $s_track(vbn)
    to_track $name s $s_track(vss)
}
to_track MSD d $s_track(kick)
to_track MSD g $s_track(vbn)
to_track MSD s $s_track(vss)
to_track MSK d $s_track(vbp)
to_track MSK g $s_track(kick_gate)
to_track MSK s $s_track(vss)
to_track MSKC d $s_track(vcasp)
to_track MSKC g $s_track(kick_gate)
to_track MSKC s $s_track(vss)

track $s_track(vbn)       $trunk_x(vbn)   [expr {$dev(MSD,g) + 0.3}]
track $s_track(kick_gate) $trunk_x(kick)  [expr {$dev(MSKC,g) + 0.3}]
track $s_track(vcasp)     $trunk_x(vcasp) [expr {$dev(MSKC,d) + 0.3}]
track $s_track(kick)      $trunk_x(kick)  [expr {$dev(MSD,d) + 0.3}]
track $s_track(vss)       [expr {$dev(MNW_left,s) - 0.3}] $ring_right
via1 $ring_right $s_track(vss)

# vbp shared by the cascodes' drains and MSK
track $c_track(vbp) $trunk_x(vbp) [expr {max($x2_right, $dev(MSK,d) + 0.3)}]

# ---------------------------------------------------------------------------
# Trunks between the blocks
# ---------------------------------------------------------------------------

array set taps [list \
    vbp   [list $p_track(vbp_drain) $c_track(vbp)] \
    vbn   [list $bus_y(vbn) $n_track(gate2) $n_track(gate1) $n_track(vbn) $s_track(vbn) $stub(vbn)] \
    vcasp [list $p_track(vcasp) $s_track(vcasp) $stub(vcasp)] \
    kick  [list $s_track(kick_gate) $s_track(kick) $stub(kick)] \
    ncas  [list $bus_y(ncas) $c_track(ncas) $p_track(ncas)] \
    nrb   [list $bus_y(nrb) $n_track(nrb)]]

foreach net {vbp vbn vcasp kick ncas nrb} {
    set ys [lsort -real $taps($net)]
    trunk $trunk_x($net) [lindex $ys 0] [lindex $ys end]
    foreach y $ys {
        via2 $trunk_x($net) $y
    }
}

# ---------------------------------------------------------------------------
# Substrate tap ring
# ---------------------------------------------------------------------------

ring psd psc $ring_left $ring_bottom $ring_right $ring_top

# Strips below the nMOS core and above the start-up row, so every
# n-diffusion lies within 15 um of a p-tap
tap_strip psd psc $ring_left $ring_right 14.1
tap_strip psd psc 85.5 $ring_right 36.3

# ---------------------------------------------------------------------------
# Ports, in the schematic's order, and the nets that benches probe
# ---------------------------------------------------------------------------

port_label vdd   m2 10.0 $p_track(vdd) 1

# vss on a metal1 tab inside the ring, clear of its contacts
set middle [expr {($ring_bottom + $ring_top) / 2}]
rect m1 $ring_left [expr {$middle - 0.2}] [expr {$ring_left + 0.7}] [expr {$middle + 0.2}]
port_label vss   m1 [expr {$ring_left + 0.5}] $middle 2

port_label vbp   m2 [expr {$trunk_x(ncas) + 1.0}] $c_track(vbp) 3
port_label vcasp m2 [expr {$p_right + 1.0}] $p_track(vcasp) 4

net_label vbn  m2 40.0 $n_track(gate2)
net_label ncas m2 [expr {$p_right + 1.0}] $p_track(ncas)
net_label kick m2 [expr {$dev(MSD,d) - 1.0}] $s_track(kick)
net_label nrb  m2 40.0 $n_track(nrb)
net_label x2   m2 40.0 $n_track(x2)

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
cd $out
writeall force
gds write pisplit_bias.gds
quit -noprompt
