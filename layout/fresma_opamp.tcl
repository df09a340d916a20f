# Fresma op-amp layout

set top fresma_opamp
set netlist [file normalize spice/fresma_opamp.spice]

# Device groups by instance name
set patterns {
    MB XMB[A-Z] M5 XM5[A-Z] M1 XM1[A-Z] M2 XM2[A-Z] M3 XM3[A-Z] M4 XM4[A-Z]
    M6 XM6[A-Z] MO XMO[A-Z] M7 XM7[A-Z] M9 XM9 M10 XM10 M11 XM11 MZ XMZ
    MSN XMSN MSP XMSP CA XCC[A-Z] CB XCR[A-Z]
}

# Finger height of each group's row (um)
set finger {MB 26 M5 26 MO 26 M10 26 MSP 26 M6 25 M1 19 M2 19 M3 8 M4 8 M11 8 MZ 8 M7 19 M9 19 MSN 4}

# Drain metal left at the far end of a group's diffusion (um)
set drain_metal {M6 0.5}

# Generator offsets by device type (um): n-well beyond the unit, gate contact centre beyond the diffusion,
# and abutment edge beyond the diffusion on the gate side and on the other side
set offsets {p {0.18 0.32 0.5 0.31} n {0 0.275 0.44 0.13}}

set margin 1.3
set gap 0.6
set type_gap 1.2
set grid 0.005

# Read the groups from the netlist
proc read_netlist {path} {
    global patterns group
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    regexp -line {^\.subckt\s+\S+\s+(.*)$} [join $lines \n] -> ::ports
    foreach line $lines {
        if {![regexp {^\s*(X\w+)\s+(.*)$} $line -> name rest]} continue
        set nets [lsearch -all -inline -not [regexp -all -inline {\S+} $rest] *=*]
        regexp -nocase {\mW=(\S+)} $rest -> w
        regexp -nocase {\mL=(\S+)} $rest -> l
        set found [lmap {key pattern} $patterns {expr {[regexp "^${pattern}\$" $name] ? $key : [continue]}}]
        if {[llength $found] != 1} {error "$name in the netlist belongs to no group of the floorplan"}
        set unit [dict create nets [lrange $nets 0 end-1] model [lindex $nets end] w $w l $l]
        if {[info exists group($found)] && [lindex $group($found) 0] ne $unit} {error "$name differs from the rest of group $found"}
        lappend group($found) $unit
    }
    foreach {key pattern} $patterns {
        if {![info exists group($key)]} {error "group $key is missing from the netlist"}
    }
}

proc unit {key field} {return [dict get [lindex $::group($key) 0] $field]}
proc count {key} {return [llength $::group($key)]}

# Snap to the grid and set the box
proc on_grid {value} {return [format %.3f [expr {round($value / $::grid) * $::grid}]]}

proc box_um {x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
}

proc paint_rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

proc via_at {kind x y} {
    set half [expr {[dict get {via1 0.26 via2 0.28 via3 0.32} $kind] / 2.0}]
    box_um [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# Choose a group's fingers
# Gates shorter than 0.26 um get alternating contacts from the generator when nf > 1, so they keep one finger.
proc fingers {key} {
    set w [unit $key w]
    set limit [dict get $::finger $key]
    if {$w <= $limit} {return 1}
    if {[unit $key l] < 0.26} {error "$key is wider than its row at one finger"}
    return [expr {2 * int(ceil($w / (2.0 * $limit)))}]
}

# Place a row of units
# Items are {KEY INDEX SIDE} or {dummy KEY SIDE NET ?RING_X?}. The diffusion is aligned
# on its bottom or top edge at y, and the gate contacts sit on each unit's SIDE.
proc row {name x y align args} {
    global offsets drain_metal units row_units
    set previous ""
    foreach item [concat {*}$args] {
        if {[lindex $item 0] eq "dummy"} {
            lassign $item kind key side net ring_x
            lassign [list DUMMY_[incr ::dummies] 1] inst nf
        } else {
            lassign $item key index side
            lassign [list ${key}_$index [fingers $key] "" ""] inst nf net ring_x
        }
        set model [unit $key model]
        set x [expr {$x + ($previous eq "" ? 0 : $previous eq $model ? $::gap : $::type_gap)}]
        set previous $model
        lassign [dict get $offsets [string index [lindex [split $model _] 4] 0]] well contact near far
        set w [expr {[unit $key w] / double([fingers $key])}]
        set step [expr {[unit $key l] + 0.29}]
        set bottom [expr {$align eq "bottom" ? $y : $y - $w}]
        set height [expr {$w + $near + $far}]
        set width [expr {$nf * $step + 0.29 + 2 * $well}]
        set topc [expr {$side eq "top"}]
        set y0 [expr {$bottom - ($topc ? $far : $near)}]
        set gate_y [expr {$topc ? $bottom + $w + $contact : $bottom - $contact}]

        # Trim the drain metal of this group to the far end
        # The generator calls the odd stripes sources, so viasrc sets the drain metal.
        set trim {}
        if {[dict exists $drain_metal $key]} {
            set trim [list viasrc [expr {$topc ? "+" : "-"}][format %.1f [expr {100.0 * [dict get $drain_metal $key] / $w}]]]
        }
        box_um $x $y0 $x $y0
        magic::gencell sky130::$model $inst w [on_grid $w] l [unit $key l] nf $nf m 1 guard 0 \
            topc $topc botc [expr {!$topc}] {*}$trim
        lassign [instance list abutment $inst] ax0 ay0 ax1 ay1
        if {abs(($ax1 - $ax0) * $::grid - $width) > 0.011 || abs(($ay1 - $ay0) * $::grid - $height) > 0.011} {
            error "$inst is drawn [expr {($ax1 - $ax0) * $::grid}] x [expr {($ay1 - $ay0) * $::grid}] um, not $width x $height um"
        }

        # Record stripes and gate pads
        lassign [unit $key nets] drain gate source
        set stripes {}
        set gates {}
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$x + $well + 0.145 + $j * $step}]
            lappend stripes [list $sx [expr {$net ne "" ? $net : ($j % 2 ? $drain : $source)}]]
            if {$j < $nf && $net eq ""} {lappend gates [expr {$sx + $step / 2.0}]}
        }
        set units($inst) [dict create stripes $stripes gates $gates gate_y $gate_y \
            gate $gate diffusion [list $bottom [expr {$bottom + $w}]] \
            dummy [expr {$net ne ""}] ring_x $ring_x]
        lappend row_units($name) $inst
        set x [expr {$x + $width}]
    }
    set ::row_end($name) $x
    set ::row_edge($name) [list $y $align]
}

# Order two groups as A B B A, or B A A B when flipped
proc centroid {a b positions flip side_a side_b} {
    set items {}
    for {set i 0} {$i < $positions} {incr i} {
        set first [expr {($i % 4 == 0 || $i % 4 == 3) != $flip}]
        set key [expr {$first ? $a : $b}]
        lappend items [list $key [expr {[incr ::next($key)] - 1}] [expr {$first ? $side_a : $side_b}]]
    }
    return $items
}

# Take a whole group in netlist order
proc all {key side} {
    set index -1
    return [lmap unit $::group($key) {list $key [incr index] $side}]
}

# Let a riser or a ring tie reach a net's metal2 in some rows
proc reach {net x rows} {
    foreach row $rows {lappend ::reach($row,$net) $x}
}

proc riser {net x rows {ys {}}} {
    reach $net $x $rows
    lappend ::risers [list $net $x $rows $ys]
}

# Draw one metal2 segment and record it, returning its middle
proc segment {row net y xs} {
    if {[info exists ::reach($row,$net)]} {lappend xs {*}$::reach($row,$net)}
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    paint_rect metal2 [expr {$x0 - 0.3}] [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]
    lappend ::segments [list $row $net $y]
    return [expr {($x0 + $x1) / 2.0}]
}

# Wire a row
# Tracks are {NET OFFSET}, measured from the aligned edge into the diffusion. A track beyond the
# diffusion's far end is reached by stretching the stripe metal.
proc wire {name tracks {ring_lines {}}} {
    global units row_units
    lassign $::row_edge($name) y align
    set sign [expr {$align eq "bottom" ? 1 : -1}]
    foreach {net offset} $tracks {dict set track $net [expr {$y + $sign * $offset}]}

    # Drop vias from the stripes, tie the dummies and collect the gate pads
    set stripe_x {}
    set pads {}
    foreach inst $row_units($name) {
        set unit $units($inst)
        lassign [dict get $unit diffusion] d0 d1
        set gate_y [dict get $unit gate_y]
        foreach stripe [dict get $unit stripes] {
            lassign $stripe x net
            dict lappend stripe_x $net $x
            if {![dict exists $track $net]} continue
            set ty [dict get $track $net]
            if {$ty < $d0 + 0.25 || $ty > $d1 - 0.25} {
                if {($ty < $d0) == ($gate_y < $d0)} {error "row $name: the $net track at $ty um crosses the gates of $inst"}
                paint_rect metal1 [expr {$x - 0.115}] [expr {min($ty - 0.13, $d1 - 0.3)}] \
                    [expr {$x + 0.115}] [expr {max($ty + 0.13, $d0 + 0.3)}]
            }
            via_at via1 $x $ty
        }
        foreach x [dict get $unit gates] {dict lappend pads [list [dict get $unit gate] $gate_y] $x}
        if {![dict get $unit dummy]} continue
        lassign [lmap stripe [dict get $unit stripes] {lindex $stripe 0}] x0 x1
        if {[dict get $unit ring_x] eq "left"} {set x0 [lindex $ring_lines 0]}
        if {[dict get $unit ring_x] eq "right"} {set x1 [lindex $ring_lines 1]}
        paint_rect metal1 [expr {$x0 - 0.115}] [expr {min($d0, $gate_y - 0.2)}] \
            [expr {$x1 + 0.115}] [expr {max($d1, $gate_y + 0.2)}]
    }

    # Draw the tracks and the gate buses
    dict for {net ty} $track {
        if {![dict exists $stripe_x $net]} {error "row $name has no stripe on $net"}
        segment $name $net $ty [dict get $stripe_x $net]
    }
    dict for {key xs} $pads {
        lassign $key net gy
        foreach x $xs {via_at via1 $x $gy}
        set ::spot($net) [list metal2 [segment $name $net $gy $xs] $gy]
    }
    set ::track_of($name) $track
}

# Draw a metal3 riser with a via2 on each metal2 segment of its net
proc draw_riser {net x rows ys} {
    foreach segment $::segments {
        lassign $segment row other y
        if {$other eq $net && $row in $rows} {
            via_at via2 $x $y
            lappend ys $y
        }
    }
    if {[llength $ys] < 2} {error "riser $net reaches fewer than two segments"}
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    paint_rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    set ::spot($net) [list metal3 $x [expr {$y1 - 0.35}]]
}

# Draw a tap ring
proc draw_ring {kind x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    sky130::${kind}_draw

    # Cover each side with metal1, and stop its mcon row 0.45 um short of the corners
    # Rings can then meet in a T without their contacts colliding.
    foreach {sx0 sy0 sx1 sy1} [list $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1 $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
        lassign [expr {$sx0 == $sx1 ? {-0.085 0.365} : {0.365 -0.085}}] dx dy
        box_um [expr {$sx0 + $dx}] [expr {$sy0 + $dy}] [expr {$sx1 - $dx}] [expr {$sy1 - $dy}]
        sky130::mcon_draw
        paint_rect metal1 [expr {$sx0 - 0.115}] [expr {$sy0 - 0.115}] [expr {$sx1 + 0.115}] [expr {$sy1 + 0.115}]
    }
}

# Place MIM units in rows, returning their lower-left corners
# Neighbours in a row share bottom plates on metal3, and neighbours in a column also share top plates on metal4.
proc place_caps {key columns x y} {
    set w [unit $key w]
    set l [unit $key l]
    set pitch_x [expr {$w + 3.06}]
    set pitch_y [expr {$l + 1.6}]
    set corners {}
    for {set i 0} {$i < [count $key]} {incr i} {
        set cx [expr {$x + ($i % $columns) * $pitch_x}]
        set cy [expr {$y + ($i / $columns) * $pitch_y}]
        box_um $cx $cy $cx $cy
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${key}_$i w $w l $l nx 1 ny 1
        lappend corners [list $cx $cy]

        # Join the plates
        if {$i % $columns + 1 < $columns && $i + 1 < [count $key]} {
            paint_rect metal3 [expr {$cx + $w + 1.4}] [expr {$cy + $l / 2.0 - 2}] [expr {$cx + $w + 3.56}] [expr {$cy + $l / 2.0 + 2}]
        }
        if {$i + $columns < [count $key]} {
            paint_rect metal3 [expr {$cx + $w - 4}] [expr {$cy + $l}] [expr {$cx + $w}] [expr {$cy + $pitch_y + 0.5}]
            paint_rect metal4 [expr {$cx + 2}] [expr {$cy + $l - 0.5}] [expr {$cx + 6}] [expr {$cy + $pitch_y + 0.9}]
        }
    }
    return $corners
}

proc label_at {net layer x y {index 0}} {
    box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net FreeSans 0.2um 0 0 0 c $layer
    if {$index > 0} {
        findlabel $net
        port make $index
    }
}

proc build {} {
    global margin finger row_end
    read_netlist $::netlist
    file mkdir build/mag
    cd build/mag
    file delete -force $::top.mag $::top.gds
    cellname rename (UNNAMED) $::top
    if {[count M1] != [count M2] || [count M1] % 2 || [count M3] != [count M4]} {
        error "the pair and the mirror need matched unit counts, even in the pair"
    }

    # Place the pair in two rows with VDD dummies
    puts "layout: placing the pair"
    set bottom 2.0
    set well_x 1.2
    set pair_x [expr {$well_x + 2.6}]
    set pa_y [expr {$bottom + 1.2 + $margin + 0.5}]
    set pb_y [expr {$pa_y + [dict get $finger M1] + 3.0}]
    foreach {name y flip} [list pa $pa_y 0 pb $pb_y 1] {
        row $name $pair_x $y bottom {{dummy M1 top VDD left}} [centroid M1 M2 [count M1] $flip top bottom] \
            {{dummy M1 top VDD right}}
    }
    set pair_x1 [expr {max($row_end(pa), $row_end(pb))}]
    set well [list $well_x [expr {$bottom + 1.2}] [expr {$pair_x1 + 3.6}] [expr {$pb_y + [dict get $finger M1] + 0.5 + $margin}]]

    # Place the n-band right of the pair's substrate ring
    # The two rings keep their own lines, because tap contacts collide where one ring meets another in a T.
    puts "layout: placing the n-band"
    set band_x [expr {[lindex $well 2] + 2.0}]
    set m7_y [expr {$bottom + $margin + 0.44}]
    set band_mid [expr {$m7_y + [dict get $finger M7] + 0.13 + $margin}]
    set mirror_y [expr {$band_mid + $margin + 0.13 + [dict get $finger M3]}]
    row m7 [expr {$band_x + $margin}] $m7_y bottom [all M7 bottom] [all MSN bottom] [all M9 bottom]
    row mirror [expr {$band_x + $margin}] $mirror_y top {{dummy M3 top VSS}} \
        [centroid M3 M4 [expr {2 * [count M3]}] 0 top top] {{dummy M3 top VSS}} [all M11 top] [all MZ top]
    set band_x1 [expr {max($row_end(m7), $row_end(mirror))}]
    set band [list $band_x $bottom [expr {$band_x1 + 3.6}] [expr {$mirror_y + 0.44 + $margin}]]

    # Place the bias bank and the switch's PMOS
    puts "layout: placing the bank and M6"
    set bank_y0 [expr {max([lindex $well 3] + 1.2, [lindex $band 3]) + 1.5}]
    set bank_y [expr {$bank_y0 + $margin + 0.5}]
    row bank 2.3 $bank_y bottom [all MO bottom]
    set mo_end $row_end(bank)
    row bank [expr {$mo_end + 2.0}] $bank_y bottom [all MB bottom] [all M5 bottom] [all M10 bottom] [all MSP bottom]
    set bank [list 0 $bank_y0 [expr {$row_end(bank) + $margin}] [expr {$bank_y + [dict get $finger MB] + 0.31 + $margin}]]

    # Place M6 with its gates on top and OUT below, in a ring as wide as the bank's
    set m6_y [expr {[lindex $bank 3] + $margin + 1.2 + [dict get $finger M6]}]
    row load 2.3 $m6_y top [all M6 top]
    set load [list 0 [lindex $bank 3] [expr {max($row_end(load), $row_end(bank)) + $margin}] [expr {$m6_y + 0.5 + $margin}]]
    lset bank 2 [lindex $load 2]

    # Fix the riser columns
    # OUT runs down right of every ring, clear of M6's gates; NB runs between OUT and the bank.
    set x_nb [expr {max($row_end(bank) + $margin, [lindex $band 2]) + 1.2}]
    set x_out [expr {max([lindex $load 2], $x_nb + 1.0) + 1.5}]
    set x_caps [expr {$x_out + 1.5}]
    riser IBO 1.0 {bank load}
    riser TAIL [expr {$pair_x - 1.8}] {pa pb bank}
    riser INN [expr {$pair_x - 0.8}] {pa pb}
    riser INP [expr {$pair_x1 + 0.8}] {pa pb}
    riser N1 [expr {$pair_x1 + 1.8}] {pa pb mirror m7}
    riser D1 [expr {$pair_x1 + 2.8}] {pa pb mirror}
    riser VR [expr {$band_x1 + 0.8}] {mirror m7}
    riser VZ [expr {$band_x1 + 1.8}] {mirror bank}
    riser IBN [expr {$mo_end + 1.0}] {bank}
    reach VDD 0 {bank load}
    reach VSS $band_x {m7 mirror}

    # Place Cc_b as two columns under the top edge, and Cc_a in a row below it
    puts "layout: placing Cc"
    set cb_y [expr {[lindex $load 3] + 1.2 - int(ceil([count CB] / 2.0)) * ([unit CB l] + 1.6)}]
    set cb [place_caps CB 2 $x_caps $cb_y]
    set ca_y [expr {$cb_y - 3.0 - [unit CA l] - 0.4}]
    set ca [place_caps CA [count CA] $x_caps $ca_y]
    set y_nb [expr {$cb_y - 1.5}]
    set y_nc [expr {$ca_y - 1.5}]
    set y_out [expr {$ca_y + 3.0}]
    set x_nc [expr {$band_x1 + 2.8}]
    riser NC $x_nc {mirror} [list $y_nc]
    riser NB $x_nb {m7 bank} [list $y_nb]
    riser OUT $x_out {m7 bank load} [list $y_out]

    # Wire the rows
    puts "layout: wiring"
    foreach name {pa pb} {wire $name {D1 8.5 TAIL 9.4 N1 10.3} [list $well_x [lindex $well 2]]}
    wire m7 {OUT 0.55 NB 1.45 VR 2.35 VSS 3.25}
    wire mirror {VZ 0.8 VR 1.7 D1 2.6 N1 3.5 VSS 4.4 NC 5.3}
    wire bank {IBO 1.0 IBN 1.9 TAIL 2.8 VZ 3.7 VDD 4.6 NB 5.5 OUT 6.4}
    wire load [list VDD 1.0 OUT [expr {[dict get $finger M6] + 0.8}]]
    foreach riser $::risers {draw_riser {*}$riser}

    # Draw the rings and join the supplies
    draw_ring nwell {*}$well
    draw_ring subconn_guard 0 $bottom [expr {[lindex $well 2] + 1.2}] [expr {[lindex $well 3] + 1.2}]
    draw_ring subconn_guard {*}[lreplace $band 3 3 $band_mid]
    draw_ring subconn_guard {*}[lreplace $band 1 1 $band_mid]
    draw_ring nwell {*}$bank
    draw_ring nwell {*}$load
    foreach {name net} {bank VDD load VDD m7 VSS mirror VSS} {
        via_at via1 [expr {$net eq "VDD" ? 0 : $band_x}] [dict get $::track_of($name) $net]
    }

    # Strap the pair's well to the bank's VDD ring
    set x [expr {($pair_x + $pair_x1) / 2.0}]
    via_at via1 $x [lindex $well 3]
    via_at via1 $x $bank_y0
    paint_rect metal2 [expr {$x - 0.15}] [lindex $well 3] [expr {$x + 0.15}] $bank_y0

    # Bring NC under the Cc_a top plates on metal4, and join them to the Cc_b columns
    foreach corner $ca index [lsearch -all $ca *] {
        lassign $corner x y
        paint_rect metal4 [expr {$x + 2}] [expr {$y_nc - 0.5}] [expr {$x + 6}] [expr {$y + 0.9}]
        if {$index < 2} {
            lassign [lindex $cb $index] bx by
            set lo [expr {max($x, $bx) + 1.5}]
            if {min($x + [unit CA w], $bx + [unit CB w]) - $lo < 5} {error "Cc_a unit $index does not sit under a Cc_b column"}
            paint_rect metal4 $lo [expr {$y + [unit CA l] - 0.5}] [expr {$lo + 4}] [expr {$by + 0.9}]
        }
    }
    via_at via3 $x_nc $y_nc
    paint_rect metal4 [expr {$x_nc - 0.3}] [expr {$y_nc - 0.5}] [expr {[lindex $ca end 0] + 6}] [expr {$y_nc + 0.5}]

    # Bring OUT to the Cc_a bottom plates and NB to the Cc_b bottom plates
    paint_rect metal3 [expr {$x_out - 0.2}] [expr {$y_out - 0.3}] [expr {$x_caps + 1}] [expr {$y_out + 0.3}]
    set x [expr {$x_caps + 8}]
    paint_rect metal3 [expr {$x - 0.2}] [expr {$y_nb - 0.3}] [expr {$x + 0.2}] [expr {$cb_y + 0.5}]
    via_at via2 $x $y_nb
    via_at via2 $x_nb $y_nb
    paint_rect metal2 [expr {$x_nb - 0.3}] [expr {$y_nb - 0.15}] [expr {$x + 0.3}] [expr {$y_nb + 0.15}]

    # Label the ports in the schematic's order, then the nets that testbenches probe
    # P1 and P1B keep the label spot on their gate buses, and every other net is labelled on its riser or ring.
    set ::spot(VDD) [list metal1 0 [expr {$bank_y0 + 3}]]
    set ::spot(VSS) [list metal1 [expr {$band_x + 3}] $bottom]
    set index 0
    foreach net $::ports {label_at $net {*}$::spot($net) [incr index]}
    foreach net {TAIL D1 N1 NC VZ VR NB} {label_at $net {*}$::spot($net)}

    # Write the cell
    writeall force
    gds write $::top.gds
    set width [expr {$x_caps + 2 * ([unit CB w] + 3.06)}]
    puts [format "layout: %s written to build/mag, about %.0f x %.0f um" $::top $width [lindex $load 3]]
}

if {[catch build message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
