namespace eval esparto_logic {
    # row levels, vss rail at 0 and vdd rail at row_height
    variable row_height 5.28
    variable n_top 1.42
    variable p_bottom 2.855
    variable well_bottom 2.2

    # poly contact lanes and li lane in the band
    variable lane_a 1.695
    variable lane_middle 2.115
    variable lane_b 2.535

    # met1 tracks over the n and p devices
    variable B1 0.51
    variable B2 0.895
    variable B3 1.28
    variable T1 2.965
    variable T2 3.35
    variable T3 3.735
    variable T4 4.12
    variable T5 4.505

    variable pin
    variable cell_width

    namespace export on_grid rect via1 via2 pin_label
}

proc esparto_logic::on_grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc esparto_logic::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc esparto_logic::horizontal_wire {layer y x1 x2 {w 0.17}} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc esparto_logic::vertical_wire {layer x y1 y2 {w 0.17}} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc esparto_logic::wire_path {layer w args} {
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$x1 == $x2} { vertical_wire $layer $x1 $y1 $y2 $w } else { horizontal_wire $layer $y1 $x1 $x2 $w }
    }
}

# li to met1, met1 pad stretched along dir
proc esparto_logic::mcon_pad {x y {dir v}} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# met1 to met2, pads stretched across each other unless square
proc esparto_logic::via1 {x y {pads stretched}} {
    set short [expr {$pads eq "square" ? 0.16 : 0.13}]
    rect m1 [expr {$x - 0.16}] [expr {$y - $short}] [expr {$x + 0.16}] [expr {$y + $short}]
    rect m2 [expr {$x - $short}] [expr {$y - 0.16}] [expr {$x + $short}] [expr {$y + 0.16}]
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met2 to met3, met2 pad stretched along y unless square
proc esparto_logic::via2 {x y {pads stretched}} {
    set side [expr {$pads eq "square" ? 0.185 : 0.14}]
    rect m2 [expr {$x - $side}] [expr {$y - 0.185}] [expr {$x + $side}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# rails, taps and well from x1 to x2
# tap contacts sit on a 0.36 um grid, so that two rows sharing a rail put theirs in the same places.
proc esparto_logic::rails {x1 x2} {
    variable row_height
    variable well_bottom
    foreach y [list 0 $row_height] {
        rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
        rect li $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    }
    rect psd $x1 -0.145 $x2 0.145
    rect nsd $x1 [expr {$row_height - 0.145}] $x2 [expr {$row_height + 0.145}]
    rect nwell $x1 $well_bottom $x2 [expr {$row_height + 0.33}]
    set n [expr {round(($x2 - $x1) / 0.36)}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x1 + ($i + 0.5) * 0.36}]
        foreach y [list 0 $row_height] type {psc nsc} {
            rect $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

proc esparto_logic::lane {spec} {
    variable lane_a
    variable lane_b
    if {$spec eq "-" || $spec eq ""} { return {} }
    set dx 0
    regexp {^([ab])([-+][0-9.]+)?$} $spec -> letter dx
    if {$dx eq ""} { set dx 0 }
    return [list [expr {$letter eq "a" ? $lane_a : $lane_b}] $dx]
}

# one gate as columns from left to right, alternating
#   {d p_net n_net ?width?}                      source or drain (- no diffusion, . no contact)
#   {g p_gate n_gate p_width n_width ?lanes? ?length?}
#                                                gate, lanes of the n side (or a shared gate) then the p side
# a contact on a diffusion that ends in its column is pushed out to 0.265 from the gate where
# the column allows, so that an li strap there clears the next poly contact.
# the cell is padded to the tap grid in its first or last column, so that its diffusion still
# ends 0.135 from both edges and the implants of neighbours merge.
proc esparto_logic::gate {items {pad right}} {
    variable row_height
    variable n_top
    variable p_bottom
    variable lane_middle
    variable column
    variable poly_contact
    variable contact_x
    variable cell_width
    array unset column
    array unset poly_contact
    array unset contact_x
    set n [llength $items]

    # device widths
    for {set i 0} {$i < $n} {incr i} {
        set item [lindex $items $i]
        set device_width(P,$i) 0
        set device_width(N,$i) 0
        if {[lindex $item 0] eq "g"} {
            if {[lindex $item 1] ne "-"} { set device_width(P,$i) [lindex $item 3] }
            if {[lindex $item 2] ne "-"} { set device_width(N,$i) [lindex $item 4] }
        }
    }

    # column positions
    set x 0.135
    for {set i 0} {$i < $n} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] eq "g"} {
            set w [expr {[llength $item] > 6 ? [lindex $item 6] : 0.15}]
        } elseif {[llength $item] > 3} {
            set w [lindex $item 3]
        } else {
            set w 0.28
            foreach side {P N} spec [lrange $item 1 2] {
                set width_left [expr {$i > 0 ? $device_width($side,[expr {$i - 1}]) : 0}]
                set width_right [expr {$i < $n - 1 ? $device_width($side,[expr {$i + 1}]) : 0}]
                if {$spec ni {- .} && ($width_left == 0 || $width_right == 0)} { set w 0.29 }
            }
        }
        set x0($i) $x
        set x [expr {$x + $w}]
        set x1($i) $x
        set column($i) [expr {($x0($i) + $x1($i)) / 2.0}]
    }
    set cell_width [on_grid [expr {ceil(($x + 0.135) / 0.36 - 0.001) * 0.36}]]
    set slack [expr {$cell_width - $x - 0.135}]
    if {$pad eq "left"} {
        foreach array_name {x0 x1 column} {
            foreach i [array names $array_name] { set ${array_name}($i) [expr {[set ${array_name}($i)] + $slack}] }
        }
        set x0(0) 0.135
    } else {
        set x1([expr {$n - 1}]) [expr {$x1([expr {$n - 1}]) + $slack}]
    }

    # diffusion and contacts
    for {set i 0} {$i < $n} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "d"} { continue }
        foreach side {P N} net [lrange $item 1 2] {
            set width_left [expr {$i > 0 ? $device_width($side,[expr {$i - 1}]) : 0}]
            set width_right [expr {$i < $n - 1 ? $device_width($side,[expr {$i + 1}]) : 0}]
            set contact_offset [expr {min(0.265, $x1($i) - $x0($i) - 0.15)}]
            set left $x0($i)
            set right $x1($i)
            set centre $column($i)
            if {$width_left > 0 && $width_right > 0} { set height [expr {min($width_left, $width_right)}] } else { set height [expr {max($width_left, $width_right)}] }
            if {$width_left == 0} { set left [expr {$i == 0 ? $x0($i) : $x1($i) - $contact_offset - 0.15}]; set centre [expr {$x1($i) - $contact_offset}] }
            if {$width_right == 0} { set right [expr {$i == $n - 1 ? $x1($i) : $x0($i) + $contact_offset + 0.15}]; set centre [expr {$x0($i) + $contact_offset}] }
            set diffusion_left($side,$i) $left
            set diffusion_right($side,$i) $right
            if {$net eq "-"} { continue }
            if {$side eq "N"} {
                rect ndiff $left [expr {$n_top - $height}] $right $n_top
            } else {
                rect pdiff $left $p_bottom $right [expr {$p_bottom + $height}]
            }
            if {$net eq "."} { continue }
            set contact_x($side,$i) $centre
            if {$side eq "N"} {
                set y0 [expr {$n_top - $height + 0.06}]
                set y1 [expr {$n_top - 0.14}]
                if {$net ne "vss"} { set y0 [expr {max($y0, 0.49)}] }
                rect ndc [expr {$centre - 0.085}] $y0 [expr {$centre + 0.085}] $y1
                rect li [expr {$centre - 0.085}] [expr {$y0 - 0.08}] [expr {$centre + 0.085}] [expr {$y1 + 0.08}]
                if {$net eq "vss"} { rect li [expr {$centre - 0.085}] 0 [expr {$centre + 0.085}] $y1 }
            } else {
                set y0 [expr {$p_bottom + 0.095}]
                set y1 [expr {$p_bottom + $height - 0.06}]
                if {$net ne "vdd"} { set y1 [expr {min($y1, $row_height - 0.49)}] }
                rect pdc [expr {$centre - 0.085}] $y0 [expr {$centre + 0.085}] $y1
                rect li [expr {$centre - 0.085}] [expr {$y0 - 0.08}] [expr {$centre + 0.085}] [expr {$y1 + 0.08}]
                if {$net eq "vdd"} { rect li [expr {$centre - 0.085}] $y0 [expr {$centre + 0.085}] $row_height }
            }
        }
        lassign [lrange $item 1 2] p_net n_net
        if {$p_net eq $n_net && $p_net ni {- . vdd vss}} {
            wire_path li 0.17 $contact_x(N,$i) [n_contact_top] $contact_x(N,$i) $lane_middle $contact_x(P,$i) $lane_middle $contact_x(P,$i) [p_contact_bottom]
        }
    }

    # transistors and poly
    for {set i 0} {$i < $n} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "g"} { continue }
        lassign $item - p_gate n_gate p_width n_width lanes
        set gate_left $x0($i)
        set gate_right $x1($i)
        foreach side {P N} w [list $p_width $n_width] {
            if {$device_width($side,$i) == 0} { continue }
            set j [expr {$i - 1}]
            set k [expr {$i + 1}]
            set left $diffusion_left($side,$j)
            set right $diffusion_right($side,$k)
            if {$i > 1 && $device_width($side,[expr {$i - 2}]) > 0 && $device_width($side,[expr {$i - 2}]) < $w} { set left [expr {$x0($j) + 0.075}] }
            if {$i < $n - 2 && $device_width($side,[expr {$i + 2}]) > 0 && $device_width($side,[expr {$i + 2}]) < $w} { set right [expr {$x1($k) - 0.075}] }
            if {$side eq "N"} {
                rect ndiff $left [expr {$n_top - $w}] $right $n_top
            } else {
                rect pdiff $left $p_bottom $right [expr {$p_bottom + $w}]
            }
        }
        set n_lane [lane [lindex $lanes 0]]
        set p_lane [lane [lindex $lanes 1]]
        set gate_centre [expr {($gate_left + $gate_right) / 2.0}]
        if {$p_gate ne "-" && $p_gate eq $n_gate} {
            rect poly $gate_left [expr {$n_top - $n_width - 0.13}] $gate_right [expr {$p_bottom + $p_width + 0.13}]
            set pads [list $n_lane]
        } else {
            set pads {}
            if {$n_gate ne "-"} {
                set top [expr {$n_top + 0.13}]
                if {[llength $n_lane]} { set top [expr {max($top, [lindex $n_lane 0] + 0.165)}] }
                rect poly $gate_left [expr {$n_top - $n_width - 0.13}] $gate_right $top
                lappend pads $n_lane
            }
            if {$p_gate ne "-"} {
                set contact_lane [expr {$n_gate ne "-" ? $p_lane : $n_lane}]
                set bottom [expr {$p_bottom - 0.13}]
                if {[llength $contact_lane]} { set bottom [expr {min($bottom, [lindex $contact_lane 0] - 0.165)}] }
                rect poly $gate_left $bottom $gate_right [expr {$p_bottom + $p_width + 0.13}]
                lappend pads $contact_lane
            }
        }
        set poly_contact($i) {}
        foreach contact_lane $pads {
            if {![llength $contact_lane]} { continue }
            lassign $contact_lane y dx
            set pad_x [expr {$gate_centre + $dx}]
            rect poly [expr {$pad_x - 0.135}] [expr {$y - 0.165}] [expr {$pad_x + 0.135}] [expr {$y + 0.165}]
            rect pc [expr {$pad_x - 0.085}] [expr {$y - 0.085}] [expr {$pad_x + 0.085}] [expr {$y + 0.085}]
            rect li [expr {$pad_x - 0.085}] [expr {$y - 0.165}] [expr {$pad_x + 0.085}] [expr {$y + 0.165}]
            lappend poly_contact($i) [list $pad_x $y]
        }
    }
    rails 0 $cell_width
    return $cell_width
}

proc esparto_logic::n_contact {i} { variable contact_x; return $contact_x(N,$i) }
proc esparto_logic::p_contact {i} { variable contact_x; return $contact_x(P,$i) }
proc esparto_logic::gate_contact_x {i {k 0}} { variable poly_contact; return [lindex $poly_contact($i) $k 0] }
proc esparto_logic::n_contact_top {} { return 1.36 }
proc esparto_logic::p_contact_bottom {} { variable p_bottom; return [expr {$p_bottom + 0.015}] }

proc esparto_logic::cell {name body} {
    variable cell_width
    variable width
    cellname create $name
    load $name -silent
    uplevel 1 $body
    set width($name) $cell_width
}

proc esparto_logic::place {name x y {orient 0}} {
    set x [on_grid $x]
    set y [on_grid $y]
    if {$orient eq "0"} {
        getcell $name child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name $orient child 0 0 parent ${x}um ${y}um
    }
}

# gates

proc esparto_logic::inverter {name p_width n_width {length 0.15}} {
    variable pin
    cell $name {
        set lane [expr {$length > 0.5 ? "a" : "a-0.13"}]
        gate [list {d vdd vss} [list g a a $p_width $n_width $lane $length] {d y y}] left
        set pin($name,a) [gate_contact_x 1]
        set pin($name,y) [n_contact 2]
    }
}

proc esparto_logic::tspc {name} {
    variable lane_a
    variable lane_middle
    variable lane_b
    variable pin
    cell $name {
        # n4, p4 n5, p3 n3, n2, p2, p1 n1
        gate {
            {d - q 0.42} {g - clk 0 1 a}
            {d q . 0.42} {g y y 1 1 a}
            {d vdd vss} {g clk clk 1 1 b}
            {d y . 0.53} {g - x 0 1 b}
            {d x y 0.6} {g clk - 1 0 a}
            {d . x 0.53} {g d d 1 0.5 b}
            {d vdd vss}
        }
        wire_path li 0.17 [n_contact 0] [n_contact_top] [n_contact 0] $lane_middle [p_contact 2] $lane_middle [p_contact 2] [p_contact_bottom]
        wire_path li 0.17 [gate_contact_x 3] $lane_a [gate_contact_x 3] $lane_middle [n_contact 8] $lane_middle [n_contact 8] [n_contact_top]
        wire_path li 0.17 [p_contact 6] [p_contact_bottom] [p_contact 6] $lane_middle
        wire_path li 0.17 [gate_contact_x 7] $lane_b [n_contact 10] $lane_b [n_contact 10] [n_contact_top]
        wire_path li 0.17 [p_contact 8] [p_contact_bottom] [p_contact 8] $lane_b
        set pin($name,clk) [list [gate_contact_x 1] [gate_contact_x 5] [gate_contact_x 9]]
        set pin($name,d) [gate_contact_x 11]
        set pin($name,qn) [n_contact 0]
        set pin($name,qp) [p_contact 2]
    }
}

# the first input is the one next to the output in the n stack
proc esparto_logic::nand {name k w lanes} {
    variable lane_middle
    variable pin
    set items [list {d vdd y 0.42}]
    for {set i 0} {$i < $k} {incr i} {
        lappend items [list g in$i in$i $w $w [lindex $lanes $i]]
        if {$i == $k - 1} {
            if {$i % 2} { lappend items {d vdd vss} } else { lappend items {d y vss 0.42} }
        } elseif {$i % 2} {
            lappend items {d vdd .}
        } else {
            lappend items {d y . 0.53}
        }
    }
    cell $name {
        gate $items [expr {$k == 3 ? "left" : "right"}]
        set ys {}
        for {set i 2} {$i < [llength $items]} {incr i 4} {
            if {[lindex $items $i 1] eq "y"} { lappend ys [p_contact $i] }
        }
        wire_path li 0.17 [n_contact 0] [n_contact_top] [n_contact 0] $lane_middle [lindex $ys end] $lane_middle
        foreach x $ys { wire_path li 0.17 $x [p_contact_bottom] $x $lane_middle }
        for {set i 0} {$i < $k} {incr i} {
            set pin($name,in$i) [gate_contact_x [expr {2 * $i + 1}]]
        }
        set pin($name,yn) [n_contact 0]
        set pin($name,yp) $ys
    }
}

proc esparto_logic::advance {name} {
    variable lane_middle
    variable T5
    variable pin
    cell $name {
        gate {
            {d - vss} {g - doneb 0 0.84 a}
            {d vdd .} {g tog tog 1.68 0.84 b}
            {d u0 advb 0.53} {g togb togb 1.68 0.84 a}
            {d advb . 0.53} {g done done 1.68 0.84 b}
            {d u0 vss} {g doneb - 1.68 0 a}
            {d vdd -}
        }
        wire_path li 0.17 [n_contact 4] [n_contact_top] [n_contact 4] $lane_middle [p_contact 6] $lane_middle [p_contact 6] [p_contact_bottom]
        foreach i {4 8} { mcon_pad [p_contact $i] $T5 h }
        horizontal_wire m1 $T5 [p_contact 4] [p_contact 8] 0.23
        foreach i {1 3 5 7 9} n {doneb tog togb done doneb2} {
            set pin($name,$n) [gate_contact_x $i]
        }
        set pin($name,yp) [p_contact 6]
    }
}

# half of a pair gate: input a drives the p device and the top of the n stack
proc esparto_logic::pair_half {name} {
    variable pin
    cell $name {
        gate {{d y y 0.42} {g a a 2 1 b} {d vdd .} {g - b 0 1 a} {d - vss}}
        set pin($name,a) [gate_contact_x 1]
        set pin($name,b) [gate_contact_x 3]
        set pin($name,y) [n_contact 0]
    }
}

# half of the output nor: input a drives the n pair and the p device next to the output
proc esparto_logic::nor_half {name} {
    variable n_top
    variable pin
    cell $name {
        gate {{d vdd -} {g b - 2 0 a} {d . vss} {g a a 2 1 b} {d y y 0.42} {g - a 0 1 -} {d - vss}}
        # a poly bridge above the n diffusion joins the second n finger to its gate
        rect poly [expr {[gate_contact_x 3] - 0.075}] [expr {$n_top + 0.075}] [expr {[n_contact 4] + 0.36}] [expr {$n_top + 0.225}]
        set pin($name,a) [gate_contact_x 3]
        set pin($name,b) [gate_contact_x 1]
        set pin($name,yn) [n_contact 4]
    }
}

proc esparto_logic::filler {name w} {
    variable cell_width
    cell $name {
        rails 0 $w
        set cell_width $w
    }
}

# select slice: retiming flop, select inverter and three next-select gates
# the next-select gate is a nand3 in the slice of phase 0 (its third input is any) and a nand2
# with a filler elsewhere, so that every slice has the same size.
proc esparto_logic::slice {name next_gate} {
    variable lane_a
    variable lane_middle
    variable lane_b
    variable B1
    variable B2
    variable B3
    variable T1
    variable T2
    variable T3
    variable T4
    variable pin
    variable width
    variable cell_width
    set flop esparto_logic_tspc
    set select_inverter esparto_logic_inv_select
    set nand3 esparto_logic_nand3
    set xf 0
    set xi [expr {$xf + $width($flop)}]
    set xa [expr {$xi + $width($select_inverter)}]
    set xd [expr {$xa + $width($nand3)}]
    set xb [expr {$xd + $width($nand3)}]
    cell $name {
        place $flop $xf 0
        place $select_inverter $xi 0
        place $nand3 $xa 0
        place $next_gate $xd 0
        if {$width($next_gate) < $width($nand3)} {
            place esparto_logic_fill_nand [expr {$xd + $width($next_gate)}] 0
        }
        place $nand3 $xb 0
        set cell_width [expr {$xb + $width($nand3)}]

        lassign [lmap x $pin($flop,clk) {expr {$xf + $x}}] c0 c1 c2
        set fd [expr {$xf + $pin($flop,d)}]
        set qn [expr {$xf + $pin($flop,qn)}]
        set isa [expr {$xi + $pin($select_inverter,a)}]
        set isy [expr {$xi + $pin($select_inverter,y)}]
        foreach k {0 1 2} {
            set ga$k [expr {$xa + $pin($nand3,in$k)}]
            set gb$k [expr {$xb + $pin($nand3,in$k)}]
        }
        set gd0 [expr {$xd + $pin($next_gate,in0)}]
        set gd1 [expr {$xd + $pin($next_gate,in1)}]
        set nay [expr {$xa + [lindex $pin($nand3,yp) end]}]
        set nby [expr {$xb + $pin($nand3,yn)}]
        set dy [expr {$xd + [lindex $pin($next_gate,yp) 0]}]

        # clock
        mcon_pad $c0 $lane_a
        mcon_pad $c1 $lane_b
        mcon_pad $c2 $lane_a
        horizontal_wire m1 $lane_a $c0 $c2 0.23
        vertical_wire m1 $c1 $lane_a $lane_b 0.23

        # selb to the select inverter
        mcon_pad $qn $B3 h
        horizontal_wire m1 $B3 $qn $isa 0.23
        vertical_wire m1 $isa $B3 $lane_a 0.23
        mcon_pad $isa $lane_a

        # sel to the second gate
        mcon_pad $isy $T3 h
        horizontal_wire m1 $T3 $isy $gb0 0.23
        via1 $gb0 $T3
        vertical_wire m2 $gb0 $T3 $lane_b 0.2
        via1 $gb0 $lane_b
        mcon_pad $gb0 $lane_b

        # next select back to the flop
        vertical_wire li $dy 3.6 $T4
        mcon_pad $dy $T4 h
        horizontal_wire m1 $T4 $fd $dy 0.23
        via1 $fd $T4
        vertical_wire m2 $fd $T4 $lane_b 0.2
        via1 $fd $lane_b
        mcon_pad $fd $lane_b

        # na and nb
        mcon_pad $nay $lane_middle h
        horizontal_wire m1 $lane_middle $nay $gd0 0.14
        vertical_wire m1 $gd0 $lane_middle $lane_a 0.23
        mcon_pad $gd0 $lane_a
        mcon_pad $nby $lane_middle h
        horizontal_wire m1 $lane_middle $gd1 $nby 0.14
        vertical_wire m1 $gd1 $lane_middle $lane_b 0.23
        mcon_pad $gd1 $lane_b

        # inputs from the bus
        mcon_pad $ga0 $lane_b
        vertical_wire m1 $ga0 $lane_b $T1 0.23
        mcon_pad $ga1 $lane_a
        vertical_wire m1 $ga1 $lane_a $B3 0.23
        horizontal_wire m1 $B3 $ga1 $gb2 0.23
        foreach {x y0 y1} [list $ga2 $lane_b $T2 $gb1 $lane_a $B1 $gb2 $lane_b $B3] {
            mcon_pad $x $y0
            via1 $x $y0
            vertical_wire m2 $x $y0 $y1 0.2
            via1 $x $y1
        }
        if {[info exists pin($next_gate,in2)]} {
            set gd2 [expr {$xd + $pin($next_gate,in2)}]
            mcon_pad $gd2 $lane_a
            via1 $gd2 $lane_a
            vertical_wire m2 $gd2 $lane_a $B2 0.2
            via1 $gd2 $B2
            set pin($name,any) $gd2
        }

        foreach n {c0 isa isy ga0 ga1 ga2 gb0 gb1 gb2} {
            set pin($name,$n) [set $n]
        }
    }
}

# row r is flipped when odd, so that neighbouring rows share a rail
proc esparto_logic::row_y {r y} {
    variable row_height
    if {$r % 2} { return [expr {($r + 1) * $row_height - $y}] }
    return [expr {$r * $row_height + $y}]
}

proc esparto_logic::row_place {name r x} {
    variable row_height
    if {$r % 2} {
        place $name $x [expr {($r + 1) * $row_height}] v
    } else {
        place $name $x [expr {$r * $row_height}]
    }
}

# track from a pin to a bus tap
# a short track is as wide as the via, to leave no notch.
proc esparto_logic::track {y x1 x2} {
    horizontal_wire m1 $y $x1 $x2 [expr {abs($x2 - $x1) < 0.6 ? 0.26 : 0.23}]
}

# a drop from the met3 bus line of net onto a track at y
proc esparto_logic::tap {net y} {
    variable bus
    variable taps
    via1 $bus($net) $y
    via2 $bus($net) $y
    lappend taps($net) $y
}

proc esparto_logic::rail_via {x y} {
    rect m2 [expr {$x - 0.345}] [expr {$y - 0.19}] [expr {$x + 0.345}] [expr {$y + 0.19}]
    rect via [expr {$x - 0.3}] [expr {$y - 0.19}] [expr {$x + 0.3}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.19}] [expr {$x + 0.3}] [expr {$y + 0.19}]
}

proc esparto_logic::pin_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

proc esparto_logic::build {} {
    variable row_height
    variable lane_a
    variable lane_middle
    variable lane_b
    variable B1
    variable B2
    variable B3
    variable T1
    variable T2
    variable T3
    variable T4
    variable T5
    variable pin
    variable width
    variable cell_width
    variable well_bottom
    variable bus
    variable taps

    # cells
    tspc esparto_logic_tspc
    inverter esparto_logic_inv_select 1.3 0.65
    inverter esparto_logic_inv_small 1 0.5
    inverter esparto_logic_inv_advance 1.68 0.84
    inverter esparto_logic_inv_out 2 1
    inverter esparto_logic_keeper 0.42 0.42 1
    nand esparto_logic_nand2_mux 2 1 {a b}
    nand esparto_logic_nand2 2 0.84 {a b}
    nand esparto_logic_nand3 3 0.84 {b a b}
    nand esparto_logic_nand3_any 3 0.84 {a b a}
    nand esparto_logic_nand4 4 0.84 {a b a b}
    advance esparto_logic_advance
    pair_half esparto_logic_pair
    nor_half esparto_logic_nor
    filler esparto_logic_fill_nand [expr {$width(esparto_logic_nand3) - $width(esparto_logic_nand2)}]
    slice esparto_logic_slice esparto_logic_nand2
    slice esparto_logic_slice_any esparto_logic_nand3_any

    set gm esparto_logic_nand2_mux
    set gp esparto_logic_pair
    set go esparto_logic_nor
    set io esparto_logic_inv_out
    set xs $width($gm)
    set xg [expr {$xs + $width(esparto_logic_slice)}]
    set xo [expr {$xg + $width($gp)}]
    set xi [expr {$xo + $width($go)}]
    set xf [expr {$xi + $width($io)}]
    set wgp $width($gp)
    set vp [expr {$xg + $wgp / 2.0}]
    set va [expr {$vp - 0.45}]
    set vb [expr {$vp + 0.45}]

    set row4 {esparto_logic_inv_small esparto_logic_keeper esparto_logic_advance
        esparto_logic_inv_advance esparto_logic_nand4 esparto_logic_inv_small
        esparto_logic_tspc esparto_logic_tspc}
    set x 0
    foreach c $row4 {
        lappend x4 $x
        set x [expr {$x + $width($c)}]
    }
    set xr $x
    filler esparto_logic_fill_mux [expr {$xf - $xo}]
    filler esparto_logic_fill_end [expr {$xr - $xf}]

    cell esparto_prescaler_logic {
        set xl -0.3
        set xe [expr {$xr + 0.3}]

        # met3 select bus over the slices
        # the lines are placed so that no drop lands next to a met2 drop of a slice pin on another net.
        array unset bus
        array unset taps
        set bus(adv) 6.96
        for {set k 0} {$k < 4} {incr k} {
            set bus(selb$k) [expr {7.68 + 0.72 * $k}]
            set bus(sel$k) [expr {10.56 + 0.72 * $k}]
        }
        set bus(any) 13.44

        # phase rows
        for {set r 0} {$r < 4} {incr r} {
            set s [expr {($r + 1) % 4}]
            set sl [expr {$s == 0 ? "esparto_logic_slice_any" : "esparto_logic_slice"}]
            row_place $gm $r 0
            row_place $sl $r $xs
            if {$r == 1 || $r == 2} {
                row_place $go $r $xo
                row_place $io $r $xi
            } else {
                row_place esparto_logic_fill_mux $r $xo
            }
            row_place esparto_logic_fill_end $r $xf
            foreach t {lane_a lane_b lane_middle B1 B2 B3 T1 T2 T3 T4 T5} { set y($t) [row_y $r [set $t]] }
            foreach n {c0 isa isy ga0 ga1 ga2 gb0 gb1 gb2} { set $n [expr {$xs + $pin(esparto_logic_slice,$n)}] }
            set gmp $pin($gm,in0)
            set gms $pin($gm,in1)
            set gmy [lindex $pin($gm,yp) 0]

            # phase in from the left edge to the mux gate and the flop
            pin_label ph$r m2 $xl [expr {$y(lane_a) - 0.13}] [expr {$xl + 0.3}] [expr {$y(lane_a) + 0.13}]
            rect m2 $xl [expr {$y(lane_a) - 0.13}] $gmp [expr {$y(lane_a) + 0.13}]
            via1 $gmp $y(lane_a)
            mcon_pad $gmp $y(lane_a)
            horizontal_wire m1 $y(lane_a) $gmp $c0 0.23

            # sel of this phase to the mux gate and to the first gate of the slice
            mcon_pad $gms $y(lane_b)
            vertical_wire m1 $gms $y(lane_b) $y(T1) 0.23
            horizontal_wire m1 $y(T1) $gms [expr {max($bus(sel$r), $ga0)}] 0.23
            tap sel$r $y(T1)

            # mux gate output along the top track
            # every row runs it to the far one of the two pair-gate verticals, so that m0 and m1
            # (m2 and m3) carry the same track.
            vertical_wire li $gmy [row_y $r 3.8] $y(T5)
            mcon_pad $gmy $y(T5) h
            horizontal_wire m1 $y(T5) $gmy $vb 0.23

            # slice outputs and inputs on the bus
            set sn [expr {($s + 1) % 4}]
            set sf [expr {($s + 2) % 4}]
            vertical_wire m1 $isa $y(B3) $y(B2) 0.23
            foreach {net t x} [list selb$s B2 $isa sel$s T3 $isy selb$sf B3 $ga1 adv T2 $ga2 selb$sn B1 $gb1] {
                track $y($t) $x $bus($net)
                tap $net $y($t)
            }
            if {$s == 0} {
                track $y(B2) [expr {$xs + $pin(esparto_logic_slice_any,any)}] $bus(any)
                tap any $y(B2)
            }
        }

        # pair gates
        # the halves in rows 1 and 2 are mirrored left to right, so that each pair gate is
        # point-symmetric about the rail between its halves and m0 and m1 (m2 and m3) see the same wire.
        foreach r {0 1 2 3} orient {0 180 h v} x [list $xg $xo $xo $xg] yb [list 0 [expr {2 * $row_height}] [expr {2 * $row_height}] [expr {4 * $row_height}]] {
            place $gp $x $yb $orient
        }
        foreach r {0 1 2 3} {
            if {$r == 0 || $r == 3} {
                set pa($r) [expr {$xg + $pin($gp,a)}]
                set pb($r) [expr {$xg + $pin($gp,b)}]
                set py($r) [expr {$xg + $pin($gp,y)}]
            } else {
                set pa($r) [expr {$xo - $pin($gp,a)}]
                set pb($r) [expr {$xo - $pin($gp,b)}]
                set py($r) [expr {$xo - $pin($gp,y)}]
            }
        }
        foreach r {0 1 2 3} other {1 0 3 2} v [list $va $vb $vb $va] {
            set ya [row_y $r $lane_b]
            set yb [row_y $other $lane_a]
            mcon_pad $pa($r) $ya
            mcon_pad $pb($other) $yb
            foreach yv [list $ya [row_y $r $T5] $yb] { via1 $v $yv }
            horizontal_wire m1 $ya $pa($r) $v 0.29
            horizontal_wire m1 $yb $pb($other) $v 0.29
            vertical_wire m2 $v $ya $yb 0.2
        }

        # pair01 leaves its halves on a vertical between those of m0 and m1 and reaches the far
        # nor half on a second vertical 0.45 left of that half's pad. pair23 is its mirror image
        # about the middle rail, with the second vertical 0.45 to the right.
        set nora [expr {$xo + $pin($go,a)}]
        set norb [expr {$xo + $pin($go,b)}]
        foreach lo {0 3} hi {1 2} side {-1 1} {
            foreach r [list $lo $hi] {
                set yt [row_y $r $T3]
                mcon_pad $py($r) $yt h
                horizontal_wire m1 $yt $py($r) $vp 0.23
                via1 $vp $yt
            }
            set yt [row_y $hi $T1]
            set xc [expr {$norb + 0.45 * $side}]
            mcon_pad $nora [row_y $hi $lane_b]
            vertical_wire m1 $nora [row_y $hi $lane_b] $yt 0.23
            horizontal_wire m1 $yt $vp [expr {max($nora, $xc)}] 0.23
            via1 $vp $yt
            vertical_wire m2 $vp [row_y $lo $T3] $yt 0.2
            set far [expr {3 - $hi}]
            set yb [row_y $far $B3]
            mcon_pad $norb [row_y $far $lane_a]
            vertical_wire m1 $norb [row_y $far $lane_a] $yb 0.23
            horizontal_wire m1 $yb $norb $xc 0.23
            via1 $xc $yt
            via1 $xc $yb
            vertical_wire m2 $xc $yt $yb 0.2
        }

        # output nor to the output inverter, and mux_out
        set ioa [expr {$xi + $pin($io,a)}]
        set ioy [expr {$xi + $pin($io,y)}]
        set goy [expr {$xo + $pin($go,yn)}]
        set vn [on_grid [expr {($goy + $ioa) / 2.0}]]
        set vo [expr {$xf + 0.14}]
        foreach r {1 2} {
            mcon_pad $goy [row_y $r $B2] h
            horizontal_wire m1 [row_y $r $B2] $goy $ioa 0.23
            mcon_pad $ioa [row_y $r $lane_a]
            vertical_wire m1 $ioa [row_y $r $lane_a] [row_y $r $B2] 0.23
            via1 $vn [row_y $r $B2]
            mcon_pad $ioy [row_y $r $B1] h
            horizontal_wire m1 [row_y $r $B1] $ioy $vo 0.23
            via1 $vo [row_y $r $B1]
        }
        vertical_wire m2 $vn [row_y 1 $B2] [row_y 2 $B2] 0.2
        vertical_wire m2 $vo [row_y 1 $B1] [row_y 4 $lane_a] 0.2
        set ym [expr {2 * $row_height}]
        rect m2 $vo [expr {$ym - 0.13}] $xe [expr {$ym + 0.13}]
        pin_label mux_out m2 [expr {$xe - 0.3}] [expr {$ym - 0.13}] $xe [expr {$ym + 0.13}]

        # step, toggle, done and advance row
        foreach c $row4 x $x4 { row_place $c 4 $x }
        lassign $x4 xtg xkt xgx xad xany xdn xft xfd
        foreach t {lane_a lane_b lane_middle B1 B2 B3 T1 T2 T3 T4 T5} { set y($t) [row_y 4 [set $t]] }
        set flop esparto_logic_tspc
        foreach n {tog togb done doneb doneb2 yp} { set gx_$n [expr {$xgx + $pin(esparto_logic_advance,$n)}] }

        # clocks of the two flops
        foreach xc [list $xft $xfd] {
            lassign [lmap c $pin($flop,clk) {expr {$xc + $c}}] c0 c1 c2
            mcon_pad $c0 $y(lane_a)
            mcon_pad $c1 $y(lane_b)
            mcon_pad $c2 $y(lane_a)
            horizontal_wire m1 $y(lane_a) $c0 $c2 0.23
            vertical_wire m1 $c1 $y(lane_a) $y(lane_b) 0.23
        }
        set c2 [expr {$xft + [lindex $pin($flop,clk) 2]}]
        via1 $c2 $y(lane_a)
        vertical_wire m2 $c2 $y(lane_a) $y(T5) 0.2
        via1 $c2 $y(T5)
        horizontal_wire m1 $y(T5) $c2 [expr {$xe - 0.3}] 0.23
        via1 [expr {$xe - 0.3}] $y(T5)
        rect m2 [expr {$xe - 0.3}] [expr {$y(T5) - 0.13}] $xe [expr {$y(T5) + 0.13}]
        pin_label step m2 [expr {$xe - 0.3}] [expr {$y(T5) - 0.13}] $xe [expr {$y(T5) + 0.13}]
        via1 $vo $y(lane_a)
        horizontal_wire m1 $y(lane_a) [expr {$xfd + [lindex $pin($flop,clk) 2]}] $vo 0.23

        # tog
        set xtog [expr {$xtg + $pin(esparto_logic_inv_small,a)}]
        foreach {x yp} [list $xtog $y(lane_a) $gx_tog $y(lane_b) [expr {$xft + $pin($flop,d)}] $y(lane_b) [expr {$xfd + $pin($flop,d)}] $y(lane_b)] {
            mcon_pad $x $yp
            via1 $x $yp
            vertical_wire m2 $x $yp $y(T4) 0.2
            via1 $x $y(T4)
        }
        foreach x [list [expr {$xkt + $pin(esparto_logic_keeper,y)}] [expr {$xft + $pin($flop,qp)}]] {
            vertical_wire li $x [row_y 4 3.2] $y(T4)
            mcon_pad $x $y(T4) h
        }
        horizontal_wire m1 $y(T4) $xtog [expr {$xfd + $pin($flop,d)}] 0.23

        # togb
        set x [expr {$xtg + $pin(esparto_logic_inv_small,y)}]
        mcon_pad $x $y(B3) h
        horizontal_wire m1 $y(B3) $x $gx_togb 0.23
        foreach x [list [expr {$xkt + $pin(esparto_logic_keeper,a)}] $gx_togb] {
            mcon_pad $x $y(lane_a)
            vertical_wire m1 $x $y(lane_a) $y(B3) 0.23
        }

        # doneb and done
        set x [expr {$xfd + $pin($flop,qn)}]
        mcon_pad $x $y(B2) h
        horizontal_wire m1 $y(B2) $gx_doneb $x 0.23
        foreach x [list [expr {$xdn + $pin(esparto_logic_inv_small,a)}] $gx_doneb $gx_doneb2] {
            mcon_pad $x $y(lane_a)
            via1 $x $y(lane_a)
            vertical_wire m2 $x $y(lane_a) $y(B2) 0.2
            via1 $x $y(B2)
        }
        set x [expr {$xdn + $pin(esparto_logic_inv_small,y)}]
        mcon_pad $x $y(T1) h
        horizontal_wire m1 $y(T1) $gx_done $x 0.23
        mcon_pad $gx_done $y(lane_b)
        vertical_wire m1 $gx_done $y(lane_b) $y(T1) 0.23

        # advb, adv and any
        set x [expr {$xad + $pin(esparto_logic_inv_advance,a)}]
        mcon_pad $gx_yp $y(lane_middle) h
        horizontal_wire m1 $y(lane_middle) $gx_yp $x 0.14
        vertical_wire m1 $x $y(lane_middle) $y(lane_a) 0.23
        mcon_pad $x $y(lane_a)
        set x [expr {$xad + $pin(esparto_logic_inv_advance,y)}]
        mcon_pad $x $y(T3) h
        track $y(T3) $x $bus(adv)
        tap adv $y(T3)
        set x [expr {$xany + [lindex $pin(esparto_logic_nand4,yp) end]}]
        mcon_pad $x $y(T2) h
        track $y(T2) $x $bus(any)
        tap any $y(T2)
        for {set k 0} {$k < 4} {incr k} {
            set x [expr {$xany + $pin(esparto_logic_nand4,in$k)}]
            set yp [expr {$k % 2 ? $y(lane_b) : $y(lane_a)}]
            mcon_pad $x $yp
            horizontal_wire m1 $yp $x $bus(selb$k) 0.29
            tap selb$k $yp
        }

        # bus lines
        foreach n [array names bus] {
            vertical_wire m3 $bus($n) [tcl::mathfunc::min {*}$taps($n)] [tcl::mathfunc::max {*}$taps($n)] 0.3
        }

        # row ends: well, taps and rails reach the cell edges
        for {set r 0} {$r <= 5} {incr r} {
            set yr [expr {$r * $row_height}]
            rect m1 $xl [expr {$yr - 0.24}] $xe [expr {$yr + 0.24}]
            set tapl [expr {$r % 2 ? "nsd" : "psd"}]
            foreach {a b} [list -0.1 0 $xr [expr {$xr + 0.1}]] {
                rect $tapl $a [expr {$yr - 0.145}] $b [expr {$yr + 0.145}]
            }
        }
        set wells [list [row_y 0 $well_bottom] [row_y 1 $well_bottom] [row_y 2 $well_bottom] [row_y 3 $well_bottom] [row_y 4 $well_bottom] [expr {5 * $row_height + 0.33}]]
        foreach {a b} $wells {
            rect nwell $xl $a 0 $b
            rect nwell $xr $a $xe $b
        }

        # rail straps on met3 at the left edge
        rect m3 0 -0.24 0.8 [expr {4 * $row_height + 0.24}]
        rect m3 1.1 [expr {$row_height - 0.24}] 1.9 [expr {5 * $row_height + 0.24}]
        foreach r {0 2 4} { rail_via 0.4 [expr {$r * $row_height}] }
        foreach r {1 3 5} { rail_via 1.5 [expr {$r * $row_height}] }
        pin_label vss m3 0 -0.24 0.8 [expr {4 * $row_height + 0.24}]
        pin_label vdd m3 1.1 [expr {$row_height - 0.24}] 1.9 [expr {5 * $row_height + 0.24}]

        # origin at the lower left corner
        select top cell
        select area
        move to 0 0
        select clear
    }
}

esparto_logic::build
