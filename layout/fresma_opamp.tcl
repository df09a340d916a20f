# Fresma op-amp layout

# Set device types
set pfet sky130_fd_pr__pfet_01v8_lvt
set mirror_type sky130_fd_pr__nfet_01v8_lvt
set m7_type sky130_fd_pr__nfet_01v8
set m9_type sky130_fd_pr__nfet_01v8
set m11_type sky130_fd_pr__nfet_01v8_lvt
set mz_type sky130_fd_pr__nfet_01v8_lvt
set switch_n_type sky130_fd_pr__nfet_01v8_lvt

# Set unit sizes from spice/fresma_opamp.spice
# Each unit is one schematic instance of width w (um), drawn as nf fingers of w/nf.
# The script adds fingers where w/nf exceeds finger_max, which keeps every diffusion within 15 um of a tap (LU.3).
set finger_max 26.0
set device(MB)  [dict create type $pfet units 12 w 26 l 1 nf 2]
set device(M5)  [dict create type $pfet units 5 w 156 l 1 nf 8]
set device(M6)  [dict create type $pfet units 8 w 390 l 2 nf 15 drain_metal 0.5]
set device(M10) [dict create type $pfet units 1 w 97.5 l 1 nf 5]
set device(M1)  [dict create type $pfet units 4 w 37.5 l 1 nf 2]
set device(M2)  [dict create type $pfet units 4 w 37.5 l 1 nf 2]
set device(M3)  [dict create type $mirror_type units 2 w 15 l 3 nf 2]
set device(M4)  [dict create type $mirror_type units 2 w 15 l 3 nf 2]
set device(M7)  [dict create type $m7_type units 4 w 74.4 l 1 nf 3]
set device(M9)  [dict create type $m9_type units 1 w 18.6 l 1 nf 2]
set device(M11) [dict create type $m11_type units 1 w 7.5 l 1 nf 1]
set device(MZ)  [dict create type $mz_type units 1 w 15 l 0.5 nf 2]
set device(MSN) [dict create type $switch_n_type units 1 w 4 l 0.15 nf 1]
set device(MSP) [dict create type $pfet units 1 w 20 l 0.35 nf 2]

# Split M6 over two rows
# M6 has its gate contacts at the bottom, drain metal1 only in the top drain_metal um and its OUT track
# above the diffusion, because metal beside or over its IBN gates couples every output step into IBN.
set m6_rows 2

# Set Miller capacitor units
# Cc_a joins NC (top plate) to OUT, Cc_b joins NC to NB.
set cca_units 2
set cca_side 19.22
set ccb_units 6
set ccb_side 25.35

# List source, drain and gate nets
# Sources take the even stripes of a unit, counted from the left, and drains the odd ones.
set nets(MB)  {VDD IBN IBN}
set nets(M5)  {VDD TAIL IBN}
set nets(M6)  {VDD OUT IBN}
set nets(M10) {VDD VZ IBN}
set nets(M1)  {TAIL D1 INN}
set nets(M2)  {TAIL N1 INP}
set nets(M3)  {VSS D1 D1}
set nets(M4)  {VSS N1 D1}
set nets(M7)  {VSS OUT N1}
set nets(M9)  {VSS VR VR}
set nets(M11) {VR VZ VZ}
set nets(MZ)  {NC N1 VZ}
set nets(MSN) {OUT NB P1}
set nets(MSP) {OUT NB P1B}
set nets(dummy) {TAIL TAIL TAIL}

# Set spacing (um)
set device_gap 0.6
set type_gap 1.2
set row_gap 2.0
set ring_margin 1.3
set band_gap 3.0
set cc_gap 4.0
set cc_stack_gap 2.0
set cc_column_gap 2.0
set switch_gap 2.0
set track_first 0.7
set track_pitch 1.0
set riser_pitch 1.2

set top fresma_opamp
set grid 0.005

# Snap to the grid
# Magic has its own snap command, which the device generators call, so keep this name.
proc on_grid {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

# Set the box in microns
proc box_um {x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
}

# Paint one rectangle
proc paint_rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

# Draw a square via on a point
proc via_at {kind x y size} {
    set half [expr {$size / 2.0}]
    box_um [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# Read rects and subcell uses from a .mag file
proc read_mag {path} {
    set scale 0.01
    set section ""
    set current ""
    set rects [dict create]
    set uses [dict create]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> section]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $section [list $x0 $y0 $x1 $y1]
        } elseif {[regexp {^use (\S+)\s+(\S+)} $line -> def current]} {
            dict set uses $current def $def
        } elseif {[regexp {^transform (.*)$} $line -> transform]} {
            dict set uses $current transform $transform
        } elseif {$current ne "" && [regexp {^box (.*)$} $line -> bbox]} {
            dict set uses $current box $bbox
        }
    }
    close $handle
    return [dict create scale $scale rects $rects uses $uses]
}

# Map a child's rect into top-cell microns
proc map_rect {rect transform child_scale top_scale} {
    lassign $transform a b c d e f
    lassign $rect x0 y0 x1 y1
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        lappend xs [expr {($a * $x + $b * $y) * $child_scale + $c * $top_scale}]
        lappend ys [expr {($d * $x + $e * $y) * $child_scale + $f * $top_scale}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Read back every placed instance in top-cell microns
proc read_geometry {} {
    global top geometry
    writeall force
    set top_mag [read_mag $top.mag]
    set top_scale [dict get $top_mag scale]
    array unset geometry
    foreach {inst use} [dict get $top_mag uses] {
        set cell [read_mag [dict get $use def].mag]
        set scale [dict get $cell scale]
        set transform [dict get $use transform]
        set rects [dict get $cell rects]
        set shapes [dict create]
        dict set shapes abut [map_rect [dict get $use box] $transform $scale $top_scale]
        foreach layer {ndiffc pdiffc viali polycont mimcapcontact via3} {
            set mapped {}
            if {[dict exists $rects $layer]} {
                foreach rect [dict get $rects $layer] {
                    lappend mapped [map_rect $rect $transform $scale $top_scale]
                }
            }
            dict set shapes $layer [lsort -real -index 0 $mapped]
        }
        dict set shapes stripes [concat [dict get $shapes ndiffc] [dict get $shapes pdiffc]]

        # Find the metal1 span of each stripe
        set spans {}
        foreach stripe [dict get $shapes stripes] {
            lassign $stripe x0 y0 x1 y1
            set xc [expr {($x0 + $x1) / 2.0}]
            set span [list $y0 $y1]
            foreach via [dict get $shapes viali] {
                lassign $via vx0 vy0 vx1 vy1
                if {$vx0 < $xc && $xc < $vx1 && $vy0 < $y1 && $y0 < $vy1} {
                    set span [list $vy0 $vy1]
                }
            }
            lappend spans $span
        }
        dict set shapes metal $spans
        set geometry($inst) $shapes
    }
}

# Get a unit's outline
proc abut {inst} {
    return [dict get $::geometry($inst) abut]
}

# Get a unit's centre
proc centre_x {inst} {
    lassign [abut $inst] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

# Get a unit's diffusion top
proc diff_top {inst} {
    set top -1e9
    foreach stripe [dict get $::geometry($inst) stripes] {
        set top [expr {max($top, [lindex $stripe 3])}]
    }
    return $top
}

# Order two devices as A B B A, or B A A B when flipped
proc centroid_order {a b count flip} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        set first [expr {($i % 4 == 0 || $i % 4 == 3) != $flip}]
        lappend order [expr {$first ? $a : $b}]
    }
    return $order
}

# Place a row of units left to right
# Each item is {instance device gate_side}. Dummies take the size of M1.
proc place_row {row x y items} {
    global device row_items instance_of
    set previous ""
    foreach item $items {
        lassign $item inst dev side
        set size $device($dev)
        set type [dict get $size type]
        if {$previous ne "" && $previous ne $type} {
            set x [expr {$x + $::type_gap - $::device_gap}]
        }
        set nf [dict get $size nf]
        while {[dict get $size w] / double($nf) > $::finger_max} {
            incr nf
        }
        set finger [on_grid [expr {[dict get $size w] / double($nf)}]]
        set topc [expr {$side eq "top"}]

        # Trim the drain metal from the top down
        # The generator calls the odd stripes sources, so viasrc sets the drain metal here.
        set trim {}
        if {[dict exists $size drain_metal]} {
            set trim [list viasrc -[format %.1f [expr {100.0 * [dict get $size drain_metal] / $finger}]]]
        }

        box_um $x $y $x $y
        magic::gencell sky130::$type $inst w $finger l [dict get $size l] nf $nf m 1 \
            guard 0 topc $topc botc [expr {!$topc}] {*}$trim
        lassign [instance list abutment $inst] ax0 ay0 ax1 ay1
        set x [expr {$ax1 * $::grid + $::device_gap}]
        set previous $type
        lappend row_items($row) $inst
        set instance_of($inst) $item
    }
}

# Align diffusion tops in a row
proc align_row {row top_y} {
    global row_items
    foreach inst $row_items($row) {
        set shift [on_grid [expr {$top_y - [diff_top $inst]}]]
        select cell $inst
        if {$shift > 0} {
            move n ${shift}um
        } elseif {$shift < 0} {
            move s [on_grid [expr {-$shift}]]um
        }
    }
    select clear
}

# Get the outline of a row
proc row_extent {row} {
    global row_items
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach inst $row_items($row) {
        lassign [abut $inst] ax0 ay0 ax1 ay1
        set x0 [expr {min($x0, $ax0)}]; set y0 [expr {min($y0, $ay0)}]
        set x1 [expr {max($x1, $ax1)}]; set y1 [expr {max($y1, $ay1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Get the outline of a band
proc rows_extent {rows} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach row $rows {
        lassign [row_extent $row] x0 y0 x1 y1
        lassign $box bx0 by0 bx1 by1
        set box [list [expr {min($x0, $bx0)}] [expr {min($y0, $by0)}] \
                     [expr {max($x1, $bx1)}] [expr {max($y1, $by1)}]]
    }
    return $box
}

# Get a unit's nets
proc item_nets {inst} {
    lassign $::instance_of($inst) name dev side
    if {[string match DUMMY* $name]} {
        return $::nets(dummy)
    }
    return $::nets($dev)
}

# Draw source and drain tracks
# Nets share a track height only where their spans do not overlap. Nets in lift(row) run above the
# diffusion instead, clear of the gates, and their stripes reach them on metal1.
proc draw_tracks {row} {
    global row_items segments reach lift
    set stripes {}
    set span [dict create]
    set row_top -1e9
    foreach inst $row_items($row) {
        lassign [item_nets $inst] source drain gate
        set index 0
        foreach stripe [dict get $::geometry($inst) stripes] metal [dict get $::geometry($inst) metal] {
            set net [expr {$index % 2 ? $drain : $source}]
            lassign $stripe x0 y0 x1 y1
            set xc [expr {($x0 + $x1) / 2.0}]
            lappend stripes [list $net $xc {*}$metal]
            dict lappend span $net $xc
            set row_top [expr {max($row_top, $y1)}]
            incr index
        }
    }
    if {[info exists reach($row)]} {
        foreach {net x} $reach($row) {
            if {[dict exists $span $net]} {
                dict lappend span $net $x
            }
        }
    }

    # Assign track heights
    set intervals {}
    dict for {net xs} $span {
        lappend intervals [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set lifted {}
    if {[info exists lift($row)]} {
        set lifted $lift($row)
    }
    set ends {}
    set above 0
    set track [dict create]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x0 x1
        if {$net in $lifted} {
            set y [expr {$row_top + $::track_first + $above * $::track_pitch}]
            incr above
        } else {
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $x0 - 1.0} {
                incr k
            }
            if {$k == [llength $ends]} {
                lappend ends $x1
            } else {
                lset ends $k $x1
            }
            set y [expr {$row_top - $::track_first - $k * $::track_pitch}]
        }
        dict set track $net $y
        paint_rect metal2 [expr {$x0 - 0.3}] [expr {$y - 0.2}] [expr {$x1 + 0.3}] [expr {$y + 0.2}]
        lappend segments [list $net [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $y]
    }
    set ::track_of($row) $track

    # Drop a via1 on each stripe
    foreach stripe $stripes {
        lassign $stripe net xc y0 y1
        set y [dict get $track $net]
        if {$net in $lifted} {
            paint_rect metal1 [expr {$xc - 0.115}] [expr {$y1 - 0.1}] [expr {$xc + 0.115}] $y
        } elseif {$y < $y0 + 0.25 || $y > $y1 - 0.25} {
            error "row $row: track for $net at $y um misses the metal of a stripe ($y0 to $y1 um)"
        }
        via_at via1 $xc $y 0.26
    }
}

# Draw gate buses
proc draw_gates {row} {
    global row_items segments
    set pads [dict create]
    foreach inst $row_items($row) {
        lassign [item_nets $inst] source drain gate
        lassign $::instance_of($inst) name dev side
        set contacts [dict get $::geometry($inst) polycont]
        if {[string match DUMMY* $name]} {
            tie_dummy $inst
            continue
        }
        foreach contact $contacts {
            lassign $contact x0 y0 x1 y1
            dict lappend pads "$side $gate" [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        }
    }
    set buses {}
    dict for {key points} $pads {
        lassign $key side net
        set xs {}; set ys {}
        foreach point $points {
            lassign $point x y
            lappend xs $x; lappend ys $y
            via_at via1 $x $y 0.26
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        foreach bus $buses {
            lassign $bus other_side other_net bx0 bx1
            if {$other_side eq $side && $x0 < $bx1 + 0.3 && $bx0 < $x1 + 0.3} {
                error "row $row: gate buses $net and $other_net overlap"
            }
        }
        lappend buses [list $side $net $x0 $x1]
        paint_rect metal2 $x0 $y0 $x1 $y1
        lappend segments [list $net $x0 $x1 [expr {($y0 + $y1) / 2.0}]]
    }
}

# Tie dummy gates to the source
proc tie_dummy {inst} {
    set stripe [lindex [dict get $::geometry($inst) stripes] 0]
    set contacts [dict get $::geometry($inst) polycont]
    lassign $stripe sx0 sy0 sx1 sy1
    lassign [lindex $contacts 0] px0 py0 px1 py1
    set last_x1 [lindex [lindex $contacts end] 2]
    paint_rect metal1 [expr {$sx0 - 0.03}] [expr {$py0 - 0.03}] [expr {$last_x1 + 0.06}] [expr {$py1 + 0.03}]
    if {$py0 > $sy1} {
        paint_rect metal1 [expr {$sx0 - 0.03}] [expr {$sy1 - 0.2}] [expr {$sx1 + 0.03}] [expr {$py1 + 0.03}]
    } else {
        paint_rect metal1 [expr {$sx0 - 0.03}] [expr {$py0 - 0.03}] [expr {$sx1 + 0.03}] [expr {$sy0 + 0.2}]
    }
}

# Draw a tap ring
proc draw_ring {name kind x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    if {$kind eq "nwell"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    set half 0.085
    foreach side [list \
            [list $x0 [expr {$y0 + 0.3}] $x0 [expr {$y1 - 0.3}]] \
            [list $x1 [expr {$y0 + 0.3}] $x1 [expr {$y1 - 0.3}]] \
            [list [expr {$x0 + 0.3}] $y0 [expr {$x1 - 0.3}] $y0] \
            [list [expr {$x0 + 0.3}] $y1 [expr {$x1 - 0.3}] $y1]] {
        lassign $side sx0 sy0 sx1 sy1
        box_um [expr {$sx0 - $half}] [expr {$sy0 - $half}] [expr {$sx1 + $half}] [expr {$sy1 + $half}]
        sky130::mcon_draw
    }
    set half 0.115
    paint_rect metal1 [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
    paint_rect metal1 [expr {$x1 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    paint_rect metal1 [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
    paint_rect metal1 [expr {$x0 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    set ::ring($name) [list $x0 $y0 $x1 $y1]
}

# Strap a ring to a net's tracks
proc tie_ring {name net rows} {
    set x [lindex $::ring($name) 0]
    foreach row $rows {
        via_at via1 $x [dict get $::track_of($row) $net] 0.26
    }
}

# Draw a metal3 riser
# It takes a via2 on every metal2 piece of its own net that it crosses.
proc draw_riser {net x {extra {}}} {
    global segments risers
    set ys $extra
    foreach segment $segments {
        lassign $segment seg_net x0 x1 y
        if {$seg_net eq $net && $x > $x0 + 0.2 && $x < $x1 - 0.2} {
            via_at via2 $x $y 0.28
            lappend ys $y
        }
    }
    if {[llength $ys] < 2} {
        error "riser $net at $x um reaches fewer than two pieces"
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    foreach other $risers {
        lassign $other other_net ox oy0 oy1
        if {abs($ox - $x) < $::riser_pitch && $y0 < $oy1 && $oy0 < $y1} {
            error "risers $net and $other_net are too close at $x um"
        }
    }
    paint_rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    lappend risers [list $net $x $y0 $y1]
}

# Label a port
proc label_port {net layer x0 y0 x1 y1 index} {
    box_um $x0 $y0 $x1 $y1
    label $net FreeSans 0.2um 0 0 0 c $layer
    findlabel $net
    port make $index
}

# Move one instance by an offset in microns
proc move_inst {inst dx dy} {
    select cell $inst
    set dx [on_grid $dx]
    set dy [on_grid $dy]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [on_grid [expr {-$dx}]]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [on_grid [expr {-$dy}]]um }
    select clear
}

# Move a row by an offset in microns
proc move_row {row dx dy} {
    foreach inst $::row_items($row) {
        move_inst $inst $dx $dy
    }
}

# Place a column of MIM units from the bottom
proc place_caps {prefix count side x y} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        box_um $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${prefix}_$i w $side l $side nx 1 ny 1
        lassign [instance list abutment ${prefix}_$i] ax0 ay0 ax1 ay1
        set y [expr {$ay1 * $::grid + $::cc_stack_gap}]
        lappend names ${prefix}_$i
    }
    return $names
}

# Join the bottom-plate strips of a column on metal4
proc join_strips {names} {
    global geometry
    for {set i 1} {$i < [llength $names]} {incr i} {
        lassign [lindex [dict get $geometry([lindex $names [expr {$i - 1}]]) via3] 0] lx0 ly0 lx1 ly1
        lassign [lindex [dict get $geometry([lindex $names $i]) via3] 0] ux0 uy0 ux1 uy1
        paint_rect metal4 [expr {$lx0 - 0.08}] [expr {$ly1 - 1}] [expr {$lx1 + 0.08}] [expr {$uy0 + 1}]
    }
}

# Get a shape of one instance
proc shape {inst layer} {
    return [lindex [dict get $::geometry($inst) $layer] 0]
}

# Build the cell
proc build {} {
    global top device m6_rows cca_units cca_side ccb_units ccb_side row_items ring reach lift segments risers geometry

    file mkdir build/mag
    cd build/mag
    file delete -force $top.mag $top.gds
    load $top
    set segments {}
    set risers {}

    # List the units
    foreach dev [array names device] {
        for {set i 0} {$i < [dict get $device($dev) units]} {incr i} {
            lappend units($dev) ${dev}_$i
        }
    }
    if {[llength $units(M1)] != [llength $units(M2)] || [llength $units(M1)] % 2} {
        error "the input pair needs an equal, even number of units a side"
    }
    if {[llength $units(M3)] != [llength $units(M4)]} {
        error "the mirror needs as many M3 units as M4 units"
    }

    # Order the input pair and the mirror
    set pair_count [llength $units(M1)]
    set next(M1) 0; set next(M2) 0
    foreach {row flip} {pa 0 pb 1} {
        set items [list [list DUMMY_${row}_l M1 top]]
        foreach dev [centroid_order M1 M2 $pair_count $flip] {
            set side [expr {$dev eq "M1" ? "top" : "bottom"}]
            lappend items [list [lindex $units($dev) $next($dev)] $dev $side]
            incr next($dev)
        }
        lappend items [list DUMMY_${row}_r M1 top]
        set row_plan($row) $items
    }
    set items {}
    set next(M3) 0; set next(M4) 0
    foreach dev [centroid_order M3 M4 [expr {2 * [llength $units(M3)]}] 0] {
        lappend items [list [lindex $units($dev) $next($dev)] $dev top]
        incr next($dev)
    }
    foreach dev {M7 M9 M11 MZ} {
        foreach inst $units($dev) {
            lappend items [list $inst $dev top]
        }
    }
    set row_plan(n) $items
    set items {}
    foreach dev {M5 MB M10} {
        foreach inst $units($dev) {
            lappend items [list $inst $dev top]
        }
    }
    set row_plan(b1) $items
    set load_rows {}
    set load_bands {}
    set per_row [expr {int(ceil([llength $units(M6)] / double($m6_rows)))}]
    for {set r 0} {$r < $m6_rows} {incr r} {
        set items {}
        foreach inst [lrange $units(M6) [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]] {
            lappend items [list $inst M6 bottom]
        }
        set row_plan(b[expr {$r + 2}]) $items
        set lift(b[expr {$r + 2}]) OUT
        lappend load_rows b[expr {$r + 2}]
        lappend load_bands load$r b[expr {$r + 2}]
    }
    set row_plan(sp) [list [list [lindex $units(MSP) 0] MSP top]]
    set row_plan(sn) [list [list [lindex $units(MSN) 0] MSN top]]

    # Place rows 100 um apart, then read back their heights
    puts "layout: placing units"
    set rows [concat {n pa pb b1} $load_rows {sp sn}]
    set y 0
    foreach row $rows {
        place_row $row $::ring_margin $y $row_plan($row)
        set y [expr {$y + 100}]
    }
    read_geometry
    foreach row $rows {
        set peak -1e9
        foreach inst $row_items($row) {
            set peak [expr {max($peak, [diff_top $inst])}]
        }
        align_row $row $peak
    }
    read_geometry

    # Stack the core rows from the bottom
    # Every M6 row gets its own ring, because the 26 um fingers of two rows in one ring break LU.3.
    puts "layout: stacking rows"
    set bands [concat [list n {n} pair {pa pb} bank {b1}] $load_bands]
    set y 0
    foreach {band band_rows} $bands {
        set y [expr {$y + $::ring_margin}]
        foreach row $band_rows {
            lassign [row_extent $row] x0 y0 x1 y1
            move_row $row 0 [expr {$y - $y0}]
            set y [expr {$y + $y1 - $y0 + $::row_gap}]
        }
        set y [expr {$y - $::row_gap + $::ring_margin + $::band_gap}]
    }
    read_geometry

    # Size the core tap rings
    set core_right -1e9
    foreach {band band_rows} $bands {
        lassign [rows_extent $band_rows] x0 y0 x1 y1
        set box($band) [list [expr {$x0 - $::ring_margin}] [expr {$y0 - $::ring_margin}] \
                            [expr {$x1 + $::ring_margin}] [expr {$y1 + $::ring_margin}]]
        set core_right [expr {max($core_right, $x1 + $::ring_margin)}]
    }

    # Place Cc_b in a column and Cc_a left of it, top plates facing each other
    # Cc_a is mirrored so that its OUT strip faces the core and the NC plates meet in one gap.
    puts "layout: placing Cc"
    set base [lindex $box(n) 1]
    set ccb_height [expr {$ccb_units * ($ccb_side + 0.4) + ($ccb_units - 1) * $::cc_stack_gap}]
    set cca_height [expr {$cca_units * ($cca_side + 0.4) + ($cca_units - 1) * $::cc_stack_gap}]
    set cca_x [expr {$core_right + $::cc_gap}]
    set cca [place_caps CA $cca_units $cca_side $cca_x [expr {$base + $ccb_height - $cca_height}]]
    foreach inst $cca {
        select cell $inst
        sideways
        select clear
    }
    read_geometry
    set ccb_x [expr {[lindex [abut [lindex $cca 0]] 2] + $::cc_column_gap}]
    set ccb [place_caps CB $ccb_units $ccb_side $ccb_x $base]
    read_geometry
    set block_top [lindex [abut [lindex $ccb end]] 3]
    set block_right [lindex [abut [lindex $ccb 0]] 2]

    # Stack the switch right of Cc_b's upper units, nfet below pfet
    lassign [row_extent sp] px0 py0 px1 py1
    lassign [row_extent sn] nx0 ny0 nx1 ny1
    set switch_x [expr {$block_right + $::switch_gap + $::ring_margin}]
    set sp_y [expr {$block_top - $::ring_margin - ($py1 - $py0)}]
    set sn_y [expr {$sp_y - $::ring_margin - $::band_gap - $::ring_margin - ($ny1 - $ny0)}]
    move_row sp [expr {$switch_x - $px0}] [expr {$sp_y - $py0}]
    move_row sn [expr {$switch_x - $nx0}] [expr {$sn_y - $ny0}]
    read_geometry
    foreach row {sp sn} {
        lassign [row_extent $row] x0 y0 x1 y1
        set box($row) [list [expr {$x0 - $::ring_margin}] [expr {$y0 - $::ring_margin}] \
                           [expr {$x1 + $::ring_margin}] [expr {$y1 + $::ring_margin}]]
    }

    # Choose riser positions
    set mirror [lrange $row_items(n) 0 [expr {2 * [llength $units(M3)] - 1}]]
    set pair_middle [lrange $row_items(pa) 1 end-1]
    set riser_x(D1)   [centre_x [lindex $mirror 0]]
    set riser_x(N1)   [centre_x [lindex $units(M7) 0]]
    set riser_x(TAIL) [expr {[centre_x [lindex $pair_middle 0]] - 1.2}]
    set riser_x(INN)  [expr {[centre_x [lindex $pair_middle [expr {$pair_count / 2 - 1}]]] + 0.6}]
    set riser_x(INP)  [expr {[centre_x [lindex $pair_middle [expr {$pair_count / 2}]]] - 0.6}]
    set riser_x(OUT)  [centre_x [lindex $units(M7) end]]
    set riser_x(VR)   [centre_x [lindex $units(M9) 0]]
    set riser_x(VZ)   [expr {([centre_x [lindex $units(M11) 0]] + [centre_x [lindex $units(MZ) 0]]) / 2.0}]
    set riser_x(NC)   [centre_x [lindex $units(MZ) end]]
    set riser_x(IBN)  [centre_x [lindex $units(MB) 0]]

    # Nudge risers apart, in order of priority
    set taken {}
    foreach net {D1 N1 TAIL INN INP OUT VR VZ NC IBN} {
        set wanted $riser_x($net)
        set x $wanted
        set step 0
        while {[lsearch -exact [lmap other $taken {expr {abs($other - $x) < $::riser_pitch}}] 1] >= 0} {
            incr step
            set x [expr {$wanted + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $::riser_pitch}]
        }
        set riser_x($net) $x
        lappend taken $x
    }

    # Keep OUT and IBN apart
    # IBN rises left of the first OUT stripe of M6, and OUT just right of the M6 rows, inside their rings.
    # Neither riser then crosses the other net's metal2 or runs along an IBN gate, whose poly edges
    # couple to a metal3 strip above them. Both bypass the nudge, which ignores height.
    set first [lindex $units(M6) 0]
    lassign [lindex [dict get $geometry($first) stripes] 1] dx0 dy0 dx1 dy1
    lassign [lindex [dict get $geometry($first) polycont] 0] gx0 gy0 gx1 gy1
    set riser_x(IBN) [expr {($dx0 + $dx1 + $gx0 + $gx1) / 4.0 - 0.3}]
    lassign [rows_extent $load_rows] lx0 ly0 lx1 ly1
    set riser_x(OUT) [expr {$lx1 + 0.6}]
    if {[lindex $box(bank) 2] > $riser_x(OUT) - 1.0} {
        error "the bank is as wide as the M6 rows, so the OUT riser would run over its gates"
    }
    set switch_nb_x [expr {[lindex $box(sp) 0] + 1.0}]
    set switch_out_x [expr {[lindex $box(sp) 2] - 1.0}]

    # List the tracks each riser and ring tie must reach
    set reach(n)  [list VSS [lindex $box(n) 0] D1 $riser_x(D1) N1 $riser_x(N1) OUT $riser_x(OUT) \
                       VR $riser_x(VR) VZ $riser_x(VZ) NC $riser_x(NC)]
    foreach row {pa pb} {
        set reach($row) [list TAIL [lindex $box(pair) 0] TAIL $riser_x(TAIL) \
                             D1 $riser_x(D1) N1 $riser_x(N1)]
    }
    set reach(b1) [list VDD [lindex $box(bank) 0] TAIL $riser_x(TAIL) VZ $riser_x(VZ) IBN $riser_x(IBN)]
    foreach {band row} $load_bands {
        set reach($row) [list VDD [lindex $box($band) 0] OUT $riser_x(OUT)]
    }
    foreach row {sp sn} {
        set reach($row) [list NB $switch_nb_x OUT $switch_out_x]
    }

    # Wire the rows
    puts "layout: wiring rows"
    foreach row $rows {
        draw_tracks $row
        draw_gates $row
    }

    # Draw the tap rings
    draw_ring n psub {*}$box(n)
    draw_ring pair nwell {*}$box(pair)
    draw_ring bank nwell {*}$box(bank)
    foreach {band row} $load_bands {
        draw_ring $band nwell {*}$box($band)
    }
    draw_ring sp nwell {*}$box(sp)
    draw_ring sn psub {*}$box(sn)
    tie_ring n VSS {n}
    tie_ring bank VDD {b1}
    foreach {band row} $load_bands {
        tie_ring $band VDD [list $row]
    }

    # Join the VDD rings on the left
    set x [lindex $ring(bank) 0]
    set lower bank
    foreach {band row} $load_bands {
        paint_rect metal1 [expr {$x - 0.115}] [lindex $ring($lower) 3] [expr {$x + 0.115}] [lindex $ring($band) 1]
        set lower $band
    }

    # Tie the pair well to the pair's common source
    tie_ring pair TAIL {pa pb}

    # Join the Cc_b strips, the Cc_a strips and every top plate
    join_strips $ccb
    join_strips $cca
    set gap_x0 [expr {[lindex [shape [lindex $cca 0] mimcapcontact] 2] - 1.0}]
    set gap_x1 [expr {[lindex [shape [lindex $ccb 0] mimcapcontact] 0] + 1.0}]
    lassign [shape [lindex $ccb 0] mimcapcontact] px0 py0 px1 py1
    set nc_y [expr {$py0 + 3}]
    set plate_top [lindex [shape [lindex $ccb end] mimcapcontact] 3]
    paint_rect metal4 $gap_x0 [expr {$nc_y - 0.5}] $gap_x1 [expr {$plate_top - 1}]

    # Draw the core risers
    foreach net {D1 N1 TAIL INN INP VR VZ IBN} {
        draw_riser $net $riser_x($net)
    }

    # Bring NC under Cc_a to the plate gap on metal4
    draw_riser NC $riser_x(NC) [list $nc_y]
    via_at via3 $riser_x(NC) $nc_y 0.32
    paint_rect metal4 [expr {$riser_x(NC) - 0.3}] [expr {$nc_y - 0.5}] [expr {$gap_x0 + 1}] [expr {$nc_y + 0.5}]

    # Run OUT above the capacitors to the Cc_a strips and the switch
    set out_y [expr {$block_top + 3}]
    draw_riser OUT $riser_x(OUT) [list $out_y]
    via_at via3 $riser_x(OUT) $out_y 0.32
    draw_riser OUT $switch_out_x [list $out_y]
    via_at via3 $switch_out_x $out_y 0.32
    paint_rect metal4 [expr {$riser_x(OUT) - 0.3}] [expr {$out_y - 0.5}] [expr {$switch_out_x + 0.3}] [expr {$out_y + 0.5}]
    lassign [shape [lindex $cca end] via3] sx0 sy0 sx1 sy1
    paint_rect metal4 [expr {$sx0 - 0.08}] [expr {$sy1 - 1}] [expr {$sx1 + 0.08}] [expr {$out_y + 0.5}]

    # Join NB from the switch to the Cc_b strips between the switch rows
    draw_riser NB $switch_nb_x
    set nb_y [expr {([lindex $box(sn) 3] + [lindex $box(sp) 1]) / 2.0}]
    via_at via3 $switch_nb_x $nb_y 0.32
    lassign [shape [lindex $ccb 0] via3] sx0 sy0 sx1 sy1
    paint_rect metal4 [expr {$sx0 - 0.08}] [expr {$nb_y - 0.5}] [expr {$switch_nb_x + 0.3}] [expr {$nb_y + 0.5}]

    # Feed VDD to the switch well from the nearest load ring on metal2
    set vdd_y [lindex $ring(sp) 3]
    set nearest ""
    foreach {band row} $load_bands {
        lassign $ring($band) lx0 ly0 lx1 ly1
        set distance [expr {max(0, $ly0 - $vdd_y, $vdd_y - $ly1)}]
        if {$nearest eq "" || $distance < $best} {
            set nearest $band
            set best $distance
        }
    }
    lassign $ring($nearest) lx0 ly0 lx1 ly1
    set tap_y [expr {min(max($vdd_y, $ly0 + 1), $ly1 - 1)}]
    via_at via1 $lx1 $tap_y 0.26
    paint_rect metal2 [expr {$lx1 - 0.2}] [expr {min($vdd_y, $tap_y) - 0.2}] [expr {$lx1 + 0.2}] [expr {max($vdd_y, $tap_y) + 0.2}]
    set vdd_x [expr {[lindex $ring(sp) 0] + 2}]
    paint_rect metal2 [expr {$lx1 - 0.2}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$vdd_y + 0.2}]
    via_at via1 $vdd_x $vdd_y 0.26

    # Feed VSS to the switch ring along the bottom edge on metal1
    lassign $ring(n) vx0 vy0 vx1 vy1
    set sx [lindex $ring(sn) 2]
    paint_rect metal1 $vx1 [expr {$vy0 - 0.115}] [expr {$sx + 0.115}] [expr {$vy0 + 0.115}]
    paint_rect metal1 [expr {$sx - 0.115}] [expr {$vy0 - 0.115}] [expr {$sx + 0.115}] [lindex $ring(sn) 1]

    # Label ports in the schematic's order
    set index 1
    foreach net {VDD VSS INP INN OUT IBN P1 P1B} {
        if {$net eq "VDD"} {
            lassign $ring(bank) x0 y0 x1 y1
            label_port VDD metal1 [expr {$x0 - 0.1}] [expr {$y0 + 2}] [expr {$x0 + 0.1}] [expr {$y0 + 2.2}] $index
        } elseif {$net eq "VSS"} {
            lassign $ring(n) x0 y0 x1 y1
            label_port VSS metal1 [expr {$x0 - 0.1}] [expr {$y0 + 2}] [expr {$x0 + 0.1}] [expr {$y0 + 2.2}] $index
        } elseif {$net in {P1 P1B}} {
            foreach segment $segments {
                lassign $segment segment_net x0 x1 y
                if {$segment_net eq $net} {
                    set x [expr {($x0 + $x1) / 2.0}]
                    label_port $net metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index
                    break
                }
            }
        } else {
            foreach riser $risers {
                lassign $riser riser_net x y0 y1
                if {$riser_net eq $net} {
                    label_port $net metal3 [expr {$x - 0.1}] [expr {$y1 - 0.45}] [expr {$x + 0.1}] [expr {$y1 - 0.25}] $index
                    break
                }
            }
        }
        incr index
    }

    # Name the internal nets that testbenches probe
    foreach net {TAIL D1 N1 NC VZ VR NB} {
        set riser [lsearch -inline -index 0 $risers $net]
        if {$riser eq ""} {
            error "no riser to label $net on"
        }
        lassign $riser riser_net x y0 y1
        box_um [expr {$x - 0.1}] [expr {$y1 - 0.45}] [expr {$x + 0.1}] [expr {$y1 - 0.25}]
        label $net FreeSans 0.2um 0 0 0 c metal3
    }

    # Write the cell
    load $top
    select top cell
    writeall force
    gds write $top.gds
    puts "layout: $top written to build/mag"
}

if {[catch build message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
