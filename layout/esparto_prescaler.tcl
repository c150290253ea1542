source [file join [file dirname [file normalize [info script]]] esparto_prescaler_logic.tcl]
namespace import esparto_logic::*

# logic cell pins in its own frame
# findlabel leaves the box unchanged on a missing label, so the box is reset before each search.
load esparto_prescaler_logic
snap internal
foreach pin {ph0 ph1 ph2 ph3 step mux_out} {
    box values -1 -1 -1 -1
    findlabel $pin
    set logic_pin($pin) [box values]
    if {$logic_pin($pin) eq {-1 -1 -1 -1}} {
        error "esparto_prescaler_logic has no pin $pin"
    }
}

load esparto_prescaler -silent
drc off

# contacts, centred
proc mcon_column {x y1 y2} {
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# poly contact with its li pad stretched sideways
proc pcon_at {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# horizontal substrate tap under a vss strap
proc ptap_row {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc ptap_column {x y1 y2} {
    rect psd [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
}

# diffusion row of equal fingers, returning the strip centres
proc mos_row {x0 y0 width length fingers} {
    set pitch [expr {$length + 0.28}]
    set x_end [expr {$x0 + 0.29 + $fingers * $pitch}]
    rect ndiff $x0 $y0 $x_end [expr {$y0 + $width}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$x0 + 0.145 + $i * $pitch}]
        lappend strips $xs
        rect ndc [expr {$xs - 0.085}] [expr {$y0 + 0.06}] [expr {$xs + 0.085}] [expr {$y0 + $width - 0.06}]
        rect locali [expr {$xs - 0.085}] [expr {$y0 - 0.02}] [expr {$xs + 0.085}] [expr {$y0 + $width + 0.02}]
        if {$i < $fingers} {
            set xg [expr {$xs + 0.14 + $length / 2.0}]
            rect poly [expr {$xg - $length / 2.0}] [expr {$y0 - 0.13}] \
                [expr {$xg + $length / 2.0}] [expr {$y0 + $width + 0.13}]
        }
    }
    return $strips
}

proc gate_x {strips index length} {
    return [expr {[lindex $strips $index] + 0.14 + $length / 2.0}]
}

# strip strap reaching y_to on metal1
proc strap {x y0 width y_to} {
    mcon_column $x [expr {$y0 + 0.2}] [expr {$y0 + $width - 0.2}]
    rect metal1 [expr {$x - 0.115}] [expr {$y0 + 0.14}] [expr {$x + 0.115}] $y_to
}

# levels shared by the four latches
set y_rail      0.3
set y_row0      0.9
set y_bar0      3.02
set y_bus0      3.21
set y_row1      3.47
set y_vss1      6.05
set y_row2      6.6
set y_bar2      8.72
set y_bus2      8.91
set y_clock_top 13.45
set y_core      16.95
set y_vdd       26.64
set tail_w      2.0
set tail_l      0.5
set core_w      4.0
set cml_l       0.15
set pitch       0.43
set y_track     {14.05 14.55 15.05 15.55 16.05 16.55}
set track_w     0.2

# tail strip roles, s for vss, d for the tail and m for the mirror drain
proc tail_roles {fingers with_mirror} {
    set roles {}
    if {$with_mirror} {
        lappend roles m
    }
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend roles [expr {$i % 2 == 0 ? "s" : "d"}]
    }
    return $roles
}

# tail mirror of one latch, three rows about a shared gate bar
proc draw_tail {xmid rows with_mirror} {
    global y_rail y_row0 y_bar0 y_bus0 y_row1 y_vss1 y_row2 y_bar2 y_bus2 tail_w tail_l
    set pitch [expr {$tail_l + 0.28}]
    set row_y [list $y_row0 $y_row1 $y_row2]
    set x_left 1e9
    set x_right -1e9
    foreach fingers $rows y0 $row_y k {0 1 2} {
        set mirror [expr {$with_mirror && $k == 0}]
        set roles [tail_roles $fingers $mirror]
        set total [expr {[llength $roles] - 1}]
        set x0 [expr {$xmid - (0.29 + $fingers * $pitch) / 2.0 - $mirror * $pitch}]
        set strips [mos_row $x0 $y0 $tail_w $tail_l $total]
        set x_left [expr {min($x_left, $x0)}]
        set x_right [expr {max($x_right, $x0 + 0.29 + $total * $pitch)}]
        foreach role $roles xs $strips {
            switch -- $k,$role {
                0,s { strap $xs $y0 $tail_w $y_rail }
                0,d { strap $xs $y0 $tail_w $y_bus0 }
                1,d { strap $xs $y0 $tail_w $y_bus0 }
                1,s { strap $xs $y0 $tail_w $y_vss1 }
                2,s { strap $xs $y0 $tail_w $y_vss1 }
                2,d { strap $xs $y0 $tail_w $y_bus2 }
                0,m {
                    rect locali [expr {$xs - 0.085}] [expr {$y0 + $tail_w}] [expr {$xs + 0.085}] [expr {$y_bar0 + 0.25}]
                }
            }
        }
    }

    # gate bars joined by a poly spine, ibias taken from it
    set spine [expr {$x_left - 0.475}]
    rect poly [expr {$spine - 0.175}] $y_bar0 $x_right [expr {$y_bar0 + 0.35}]
    rect poly [expr {$spine - 0.175}] $y_bar2 $x_right [expr {$y_bar2 + 0.35}]
    rect poly [expr {$spine - 0.175}] $y_bar0 [expr {$spine + 0.175}] [expr {$y_bar2 + 0.35}]
    set y_pc [expr {$y_bar0 + 0.175}]
    pcon_at $spine $y_pc
    if {$with_mirror} {
        rect locali $spine [expr {$y_pc - 0.085}] [expr {$x_left + 0.23}] [expr {$y_pc + 0.085}]
    }
    mcon_at $spine $y_pc
    via1 $spine $y_pc square
    via2 $spine $y_pc square

    # tail buses, the lower one lifted to the upper on metal2
    rect metal1 $x_left [expr {$y_bus0 - 0.21}] $x_right [expr {$y_bus0 + 0.21}]
    rect metal1 $x_left [expr {$y_bus2 - 0.21}] $x_right [expr {$y_bus2 + 0.21}]
    set lift_x [list [expr {$xmid - 1.2}] [expr {$xmid + 1.2}]]
    foreach x $lift_x {
        via1 $x $y_bus0 square
        via1 $x $y_bus2 square
        rect metal2 [expr {$x - 0.16}] $y_bus0 [expr {$x + 0.16}] $y_bus2
    }
    return [list $x_left $x_right]
}

# routing tracks between the clock and core rows
proc track_via {region net x} {
    global track_x
    lappend track_x($region,$net) $x
    via1 $x [track_y $region $net] square
}

proc track_y {region net} {
    global track_order y_track
    return [lindex $y_track [lsearch -exact $track_order($region) $net]]
}

proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# load resistor, res_high_po_0p69 with its 2.16 um heads, bottom at y0
proc load_resistor {x y0 length} {
    set y_top [expr {$y0 + $length + 4.16}]
    rect xpc [expr {$x - 0.345}] $y0 [expr {$x + 0.345}] [expr {$y0 + 2.16}]
    rect ppolyres [expr {$x - 0.345}] [expr {$y0 + 2.16}] [expr {$x + 0.345}] [expr {$y_top - 2.16}]
    rect xpc [expr {$x - 0.345}] [expr {$y_top - 2.16}] [expr {$x + 0.345}] $y_top
    foreach y_head [list $y0 [expr {$y_top - 2.16}]] {
        rect mcon [expr {$x - 0.265}] [expr {$y_head + 0.09}] [expr {$x + 0.265}] [expr {$y_head + 2.07}]
        rect metal1 [expr {$x - 0.295}] [expr {$y_head + 0.03}] [expr {$x + 0.295}] [expr {$y_head + 2.13}]
    }
    return $y_top
}

# one cml latch with its loads
proc draw_latch {region xmid clock_w outer inner data_left data_right qb q res_q res_qb} {
    global y_clock_top y_core y_bus2 y_vdd core_w cml_l pitch
    set xc [expr {$xmid - 2 * $pitch}]
    set y_clock [expr {$y_clock_top - $clock_w}]
    set y_core_top [expr {$y_core + $core_w}]

    # clock pair, tail strips dropping to the tail bus
    set strips [mos_row [expr {$xc - 0.145}] $y_clock $clock_w $cml_l 4]
    foreach i {0 2 4} {
        set x [lindex $strips $i]
        mcon_column $x [expr {$y_clock + 0.2}] [expr {$y_clock_top - 0.2}]
        rect metal1 [expr {$x - 0.115}] [expr {$y_clock + 0.14}] [expr {$x + 0.115}] [expr {$y_core_top - 0.14}]
    }
    foreach i {1 3} {
        set x [lindex $strips $i]
        mcon_column $x [expr {$y_clock + 0.2}] [expr {$y_clock_top - 0.2}]
        rect metal1 [expr {$x - 0.115}] $y_bus2 [expr {$x + 0.115}] [expr {$y_clock_top - 0.14}]
    }
    set y_link [expr {$y_clock + 0.45}]
    via1 [lindex $strips 0] $y_link square
    via1 [lindex $strips 4] $y_link square
    rect metal2 [lindex $strips 0] [expr {$y_link - 0.15}] [lindex $strips 4] [expr {$y_link + 0.15}]

    # clock gates, inner and outer pairs joined by poly bars
    set gates [list]
    foreach i {0 1 2 3} {
        lappend gates [gate_x $strips $i $cml_l]
    }
    set y_inner [expr {$y_clock_top + 0.295}]
    set y_outer [expr {$y_clock_top + 0.855}]
    foreach i {0 3} {
        rect poly [expr {[lindex $gates $i] - 0.075}] $y_clock_top [expr {[lindex $gates $i] + 0.075}] [expr {$y_outer + 0.175}]
    }
    rect poly [expr {[lindex $gates 1] - 0.075}] [expr {$y_inner - 0.175}] [expr {[lindex $gates 2] + 0.075}] [expr {$y_inner + 0.175}]
    rect poly [expr {[lindex $gates 0] - 0.075}] [expr {$y_outer - 0.175}] [expr {[lindex $gates 3] + 0.075}] [expr {$y_outer + 0.175}]
    set x_centre [lindex $strips 2]
    pcon_at $x_centre $y_inner
    pcon_at $x_centre $y_outer
    set x_far_left [expr {$xc - 1.05}]
    set x_farther_left [expr {$xc - 1.55}]
    rect locali $x_far_left [expr {$y_inner - 0.085}] $x_centre [expr {$y_inner + 0.085}]
    rect locali $x_farther_left [expr {$y_outer - 0.085}] $x_centre [expr {$y_outer + 0.085}]
    foreach x [list $x_far_left $x_farther_left] y [list $y_inner $y_outer] net [list $inner $outer] {
        mcon_at $x $y
        stub $x $y [track_y $region $net]
        track_via $region $net $x
    }

    # latch core, data pair at the ends
    set strips [mos_row [expr {$xc - 0.145}] $y_core $core_w $cml_l 4]
    foreach i {0 2 4} {
        mcon_column [lindex $strips $i] [expr {$y_core + 0.2}] [expr {$y_core_top - 0.2}]
    }
    set gates [list]
    foreach i {0 1 2 3} {
        lappend gates [gate_x $strips $i $cml_l]
    }
    set y_data [expr {$y_core - 0.285}]
    set x_near_left [expr {$xc - 0.55}]
    set x_near_right [expr {$xc + 4 * $pitch + 0.55}]
    foreach i {0 3} x_end [list $x_near_left $x_near_right] net [list $data_left $data_right] {
        set xg [lindex $gates $i]
        rect poly [expr {$xg - 0.075}] [expr {$y_data + 0.1}] [expr {$xg + 0.075}] $y_core
        pcon_at $xg $y_data
        rect locali $x_end [expr {$y_data - 0.085}] $xg [expr {$y_data + 0.085}]
        mcon_at $x_end $y_data
        stub $x_end $y_data [track_y $region $net]
        track_via $region $net $x_end
    }
    set y_cross_q [expr {$y_core_top + 0.295}]
    set y_cross_qb [expr {$y_core_top + 0.855}]
    set xg [lindex $gates 1]
    rect poly [expr {$xg - 0.075}] $y_core_top [expr {$xg + 0.075}] [expr {$y_cross_q - 0.1}]
    pcon_at $xg $y_cross_q
    set xg [lindex $gates 2]
    rect poly [expr {$xg - 0.075}] $y_core_top [expr {$xg + 0.075}] [expr {$y_cross_qb - 0.1}]
    pcon_at $xg $y_cross_qb

    # outputs and cross-coupling
    set x_qb [lindex $strips 1]
    set x_q [lindex $strips 3]
    rect locali [lindex $gates 1] [expr {$y_cross_q - 0.085}] [expr {$x_q + 0.085}] [expr {$y_cross_q + 0.085}]
    rect locali [expr {$x_qb - 0.085}] [expr {$y_cross_qb - 0.085}] [lindex $gates 2] [expr {$y_cross_qb + 0.085}]
    mcon_at $x_q $y_cross_q
    mcon_at $x_qb $y_cross_qb
    mcon_column $x_qb [expr {$y_core + 0.2}] [expr {$y_core_top - 0.2}]
    mcon_column $x_q [expr {$y_core + 0.2}] [expr {$y_core_top - 0.2}]
    rect metal1 [expr {$x_qb - 0.115}] [track_y $region $qb] [expr {$x_qb + 0.115}] $y_cross_qb
    rect metal1 [expr {$x_q - 0.115}] [track_y $region $q] [expr {$x_q + 0.115}] $y_cross_q
    track_via $region $qb $x_qb
    track_via $region $q $x_q

    # loads beside the core row
    set x_load_qb [expr {$xc - 1.9}]
    set x_load_q [expr {$xc + 4 * $pitch + 1.9}]
    set y_link [expr {$y_core + 1.0}]
    foreach x_load [list $x_load_qb $x_load_q] x_out [list $x_qb $x_q] length [list $res_qb $res_q] {
        set y_top [load_resistor $x_load $y_core $length]
        rect metal1 [expr {$x_load - 0.295}] [expr {$y_top - 0.5}] [expr {$x_load + 0.295}] $y_vdd
        via1 $x_out $y_link square
        via1 $x_load $y_link square
        rect metal2 $x_out [expr {$y_link - 0.15}] $x_load [expr {$y_link + 0.15}]
    }
}

# track orders, bottom up
# no output runs beside its complement, whose coupling would count twice.
set track_order(AB) {inp aq inn bq aqb bqb}
set track_order(CD) {aq cq aqb dq cqb dqb}

# latch centres and vss tap columns
set x_vss_columns {0.3 10.855 20.635 28.645 36.655}
set xmid(A) 6.3
set xmid(B) 16.08
set xmid(C) 24.64
set xmid(D) 32.65
set x_cml_right 36.955

set extent(A) [draw_tail $xmid(A) {9 8 8} 1]
set extent(B) [draw_tail $xmid(B) {9 8 8} 0]
set extent(C) [draw_tail $xmid(C) {5 5 5} 0]
set extent(D) [draw_tail $xmid(D) {5 5 5} 0]

draw_latch AB $xmid(A) 4.0 inp inn bq bqb aqb aq 1.94 2.0
draw_latch AB $xmid(B) 4.0 inn inp aqb aq bqb bq 2.0 2.0
draw_latch CD $xmid(C) 2.0 aq aqb dqb dq cqb cq 2.52 2.6
draw_latch CD $xmid(D) 2.0 aqb aq cq cqb dqb dq 2.6 2.6

# supply rails and tap columns of the cml section
set y_column_top [expr {$y_core + $core_w + 1.2}]
rect metal1 0 [expr {$y_rail - 0.3}] $x_cml_right [expr {$y_rail + 0.3}]
ptap_row 0.1 [expr {$x_cml_right - 0.1}] $y_rail
rect metal1 0 [expr {$y_vss1 - 0.3}] $x_cml_right [expr {$y_vss1 + 0.3}]
foreach latch {A B C D} {
    ptap_row [lindex $extent($latch) 0] [lindex $extent($latch) 1] $y_vss1
}
foreach x $x_vss_columns {
    rect metal1 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $y_column_top
    ptap_column $x 0.1 [expr {$y_column_top - 0.1}]
}
rect metal1 0 [expr {$y_vdd - 0.24}] $x_cml_right [expr {$y_vdd + 0.24}]

# ibias on metal3 along the tail bars
set y_ibias [expr {$y_bar0 + 0.175}]
rect metal3 0 [expr {$y_ibias - 0.15}] [expr {[lindex $extent(D) 0] - 0.475}] [expr {$y_ibias + 0.15}]

# converters, one on each row of the logic cell
set x_mim [expr {$x_cml_right + 0.645}]
set x_stack [expr {$x_mim + 15.6}]
set x_inv [expr {$x_mim + 19.96}]
set x_logic [expr {$x_inv + 4.15}]

# converter rows, u measured from the row's vss rail
set row_base {0 11.04 10.56 21.6}
set row_sense {1 -1 1 -1}

proc converter_y {k u} {
    global row_base row_sense
    return [expr {[lindex $row_base $k] + [lindex $row_sense $k] * $u}]
}

proc converter_rect {k layer x1 u1 x2 u2} {
    rect $layer $x1 [converter_y $k $u1] $x2 [converter_y $k $u2]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.245}] [expr {$y - 0.245}] [expr {$x + 0.245}] [expr {$y + 0.245}]
    rect metal4 [expr {$x - 0.245}] [expr {$y - 0.245}] [expr {$x + 0.245}] [expr {$y + 0.245}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# cap_mim_m3_1 6x6, returning its top plate
proc coupling_cap {x y} {
    rect metal3 $x $y [expr {$x + 6.3}] [expr {$y + 6.3}]
    rect mimcap [expr {$x + 0.15}] [expr {$y + 0.15}] [expr {$x + 6.15}] [expr {$y + 6.15}]
    rect mimcc [expr {$x + 0.35}] [expr {$y + 0.35}] [expr {$x + 5.95}] [expr {$y + 5.95}]
    rect metal4 [expr {$x + 0.35}] [expr {$y + 0.35}] [expr {$x + 5.95}] [expr {$y + 5.95}]
    return [list [expr {$x + 0.35}] [expr {$y + 0.35}] [expr {$x + 5.95}] [expr {$y + 5.95}]]
}

# straight res_xhigh_po_0p35 along x, 2.16 um heads, body from x1 to x2
proc feedback_strip {k x1 x2 u0} {
    set uc [expr {$u0 + 0.175}]
    converter_rect $k xpc [expr {$x1 - 2.16}] $u0 $x1 [expr {$u0 + 0.35}]
    converter_rect $k xpolyres $x1 $u0 $x2 [expr {$u0 + 0.35}]
    converter_rect $k xpc $x2 $u0 [expr {$x2 + 2.16}] [expr {$u0 + 0.35}]
    foreach xh [list [expr {$x1 - 2.16}] $x2] {
        converter_rect $k mcon [expr {$xh + 0.09}] [expr {$uc - 0.085}] [expr {$xh + 2.07}] [expr {$uc + 0.085}]
        converter_rect $k metal1 [expr {$xh + 0.03}] [expr {$uc - 0.115}] [expr {$xh + 2.13}] [expr {$uc + 0.115}]
    }
}

# contact strips, n from u 0.85 and p from u 2.9
proc n_strip {k x width} {
    set top [expr {0.85 + $width}]
    converter_rect $k ndc [expr {$x - 0.085}] 0.91 [expr {$x + 0.085}] [expr {$top - 0.06}]
    converter_rect $k locali [expr {$x - 0.085}] 0.83 [expr {$x + 0.085}] [expr {$top + 0.02}]
    converter_rect $k mcon [expr {$x - 0.085}] 1.05 [expr {$x + 0.085}] [expr {$top - 0.2}]
}

proc p_strip {k x width} {
    set top [expr {2.9 + $width}]
    converter_rect $k pdc [expr {$x - 0.085}] 2.96 [expr {$x + 0.085}] [expr {$top - 0.06}]
    converter_rect $k locali [expr {$x - 0.085}] 2.88 [expr {$x + 0.085}] [expr {$top + 0.02}]
    converter_rect $k mcon [expr {$x - 0.085}] 3.1 [expr {$x + 0.085}] [expr {$top - 0.2}]
}

proc source_straps {k x to_vss to_vdd} {
    if {$to_vss} {
        converter_rect $k metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] 1.71
    }
    if {$to_vdd} {
        converter_rect $k metal1 [expr {$x - 0.115}] 3.04 [expr {$x + 0.115}] 5.5
    }
}

# gate poly over the n and p devices
proc gate_poly {k x l_n l_p w_n w_p lvt} {
    if {$w_n > 0} {
        converter_rect $k poly [expr {$x - $l_n / 2.0}] 0.72 [expr {$x + $l_n / 2.0}] 2.6
        if {$lvt} {
            converter_rect $k nfetlvt [expr {$x - $l_n / 2.0}] 0.85 [expr {$x + $l_n / 2.0}] [expr {0.85 + $w_n}]
        }
    }
    converter_rect $k poly [expr {$x - $l_p / 2.0}] 2.15 [expr {$x + $l_p / 2.0}] [expr {2.9 + $w_p + 0.13}]
    if {$lvt} {
        converter_rect $k pfetlvt [expr {$x - $l_p / 2.0}] 2.9 [expr {$x + $l_p / 2.0}] [expr {2.9 + $w_p}]
    }
}

# inverter chain, the second and third stages sharing a source column
proc inverter_chain {k x1 x2} {
    set xn [expr {0.075 + 0.14}]
    set xp [expr {0.175 + 0.14}]
    converter_rect $k ndiff [expr {$x1 - $xn - 0.145}] 0.85 [expr {$x1 + $xn + 0.145}] 1.85
    converter_rect $k pdiff [expr {$x1 - $xp - 0.145}] 2.9 [expr {$x1 + $xp + 0.145}] 4.9
    gate_poly $k $x1 0.15 0.35 1 2 1
    n_strip $k [expr {$x1 - $xn}] 1
    n_strip $k [expr {$x1 + $xn}] 1
    p_strip $k [expr {$x1 - $xp}] 2
    p_strip $k [expr {$x1 + $xp}] 2
    converter_rect $k metal1 [expr {$x1 - $xn - 0.115}] 0.3 [expr {$x1 - $xn + 0.115}] 1.71
    converter_rect $k metal1 [expr {$x1 - $xp - 0.115}] 3.04 [expr {$x1 - $xp + 0.115}] 5.5
    converter_rect $k metal1 [expr {$x1 + 0.1}] 0.99 [expr {$x1 + 0.43}] 4.76

    # shared diffusion: source, k_z, source, phase, source
    # the third gate keeps 0.43 um from the second, outside the low-vt implant (lvtn.3a, lvtn.3b).
    set columns [list $x2 [expr {$x2 + 0.63}] [expr {$x2 + 1.26}] [expr {$x2 + 1.84}] [expr {$x2 + 2.27}]]
    lassign $columns s_left x_z s_mid x_phase s_right
    converter_rect $k ndiff [expr {$s_left - 0.145}] 0.85 [expr {$x_phase + 0.145}] 1.85
    converter_rect $k pdiff [expr {$s_left - 0.145}] 2.9 [expr {$s_right + 0.145}] 3.9
    foreach x [list [expr {$s_left + 0.315}] [expr {$x_z + 0.315}]] {
        gate_poly $k $x 0.15 0.35 1 1 1
    }
    gate_poly $k [expr {$s_mid + 0.365}] 0.15 0.15 1 1 0
    gate_poly $k [expr {$x_phase + 0.215}] 0.15 0.15 0 1 0
    foreach x [lrange $columns 0 3] {
        n_strip $k $x 1
    }
    foreach x $columns {
        p_strip $k $x 1
    }
    source_straps $k $s_left 1 1
    source_straps $k $s_mid 1 1
    source_straps $k $s_right 0 1
    foreach x [list $x_z $x_phase] {
        converter_rect $k metal1 [expr {$x - 0.115}] 0.99 [expr {$x + 0.115}] 3.76
    }

    # gate bars in the band, the second stage's over the third's
    converter_rect $k poly [expr {$s_left + 0.14}] 2.385 [expr {$x_z + 0.49}] 2.715
    converter_rect $k poly [expr {$s_mid + 0.23}] 1.985 [expr {$x_phase + 0.29}] 2.315
    return [list $x_z $x_phase [expr {$s_left + 0.315}] [expr {$s_mid + 0.365}]]
}

proc draw_converter {k phase} {
    global x_mim x_stack x_inv x_logic logic_pin

    # feedback resistor as two strips in series, joined at their left heads
    set x_body [expr {$x_mim + 2.16}]
    set x_body_end [expr {$x_mim + 17.0}]
    feedback_strip $k $x_body $x_body_end 0.7
    feedback_strip $k $x_body $x_body_end 1.55
    converter_rect $k metal1 [expr {$x_mim + 0.9}] 0.76 [expr {$x_mim + 1.13}] 1.84
    set x_head [expr {$x_body_end + 1.08}]

    set x1 [expr {$x_inv + 0.5}]
    lassign [inverter_chain $k $x1 [expr {$x_inv + 1.375}]] x_z x_phase x_gate2 x_gate3

    # k_x: top plate stack, resistor head, first gate
    set x_join [expr {$x_inv - 0.2}]
    set y_x [converter_y $k 1.725]
    via3 $x_stack $y_x
    via2 $x_stack $y_x square
    rect metal2 $x_stack [expr {$y_x - 0.1}] $x_join [expr {$y_x + 0.1}]
    via1 $x_head $y_x square
    via1 $x_join $y_x square
    converter_rect $k metal1 [expr {$x_join - 0.16}] 1.725 [expr {$x_join + 0.16}] 2.15
    mcon_at $x_join [converter_y $k 2.15]
    pcon_at $x1 [converter_y $k 2.15]
    converter_rect $k locali $x_join 2.065 $x1 2.235

    # k_y: resistor head, first drain, second gates
    set y_y [converter_y $k 0.875]
    via1 $x_head $y_y square
    via1 [expr {$x1 + 0.265}] $y_y square
    rect metal2 $x_head [expr {$y_y - 0.1}] [expr {$x1 + 0.265}] [expr {$y_y + 0.1}]
    converter_rect $k metal1 [expr {$x1 + 0.1}] 0.715 [expr {$x1 + 0.43}] 1.0
    mcon_at [expr {$x1 + 0.265}] [converter_y $k 2.55]
    pcon_at $x_gate2 [converter_y $k 2.55]
    converter_rect $k locali [expr {$x1 + 0.18}] 2.465 $x_gate2 2.635

    # k_z: second drain's n strip straight up to the third gates
    pcon_at $x_gate3 [converter_y $k 2.15]
    converter_rect $k locali [expr {$x_z - 0.085}] 1.85 [expr {$x_z + 0.085}] 2.235
    converter_rect $k locali $x_z 2.065 $x_gate3 2.235

    # phase out to the logic pin, the same length in every row
    lassign $logic_pin($phase) pin_x1 pin_y1 pin_x2 pin_y2
    set y_pin [expr {($pin_y1 + $pin_y2) * 0.0025}]
    if {abs($y_pin - [converter_y $k 1.935]) > 0.1} {
        error "$phase pin of the logic cell is off its row"
    }
    via1 $x_phase $y_pin square
    rect metal2 $x_phase [expr {$pin_y1 * 0.005}] [expr {$x_logic + $pin_x2 * 0.005}] [expr {$pin_y2 * 0.005}]
}

# coupling caps, each top plate running on metal4 to its row's stack
set plate(0) [coupling_cap $x_mim 6.885]
set plate(1) [coupling_cap [expr {$x_mim + 7.8}] 6.885]
set plate(3) [coupling_cap $x_mim 17.915]
set plate(2) [coupling_cap [expr {$x_mim + 7.8}] 17.915]

set y_x0 [converter_y 0 1.725]
set y_x1 [converter_y 1 1.725]
set y_x2 [converter_y 2 1.725]
set y_x3 [converter_y 3 1.725]
rect metal4 [expr {$x_mim + 5.5}] [expr {$y_x0 - 0.2}] [expr {$x_mim + 5.95}] [lindex $plate(0) 1]
rect metal4 [expr {$x_mim + 5.5}] [expr {$y_x0 - 0.2}] $x_stack [expr {$y_x0 + 0.2}]
rect metal4 [lindex $plate(1) 2] [expr {$y_x1 - 0.2}] $x_stack [expr {$y_x1 + 0.2}]
rect metal4 [lindex $plate(2) 2] [lindex $plate(2) 1] [expr {$x_stack + 0.2}] [expr {[lindex $plate(2) 1] + 0.4}]
rect metal4 [expr {$x_stack - 0.2}] $y_x2 [expr {$x_stack + 0.2}] [expr {[lindex $plate(2) 1] + 0.4}]
rect metal4 [expr {$x_mim + 5.5}] [lindex $plate(3) 3] [expr {$x_mim + 5.95}] 25.0
rect metal4 [expr {$x_mim + 5.5}] 24.6 [expr {$x_stack + 0.2}] 25.0
rect metal4 [expr {$x_stack - 0.2}] $y_x3 [expr {$x_stack + 0.2}] 25.0

# each cml output reaches its own plate on metal2 and rises on a tab at the plate's inner corner,
# because a metal3 stub between the plates breaks the bottom plate's spacing (capm.2b).
foreach net {cqb dqb dq cq} x_tab {5.95 7.8 4.3 9.45} y_plate {13.185 13.185 17.915 17.915} {
    set x [expr {$x_mim + $x_tab + 0.175}]
    set y [track_y CD $net]
    lappend track_x(CD,$net) $x
    via2 $x $y square
    set y_far [expr {$y_plate > $y ? $y - 0.165 : $y + 0.165}]
    rect metal3 [expr {$x_mim + $x_tab}] $y_plate [expr {$x_mim + $x_tab + 0.35}] $y_far
}

foreach k {0 1 2 3} {
    draw_converter $k ph$k
}

# rails, taps and wells of the converter rows
foreach y_rail_k {5.28 10.56 15.84 21.12} {
    rect metal1 [expr {$x_inv - 0.5}] $y_rail_k $x_logic [expr {$y_rail_k + 0.48}]
}
foreach y_rail_k {0 10.56 21.12} {
    rect psd [expr {$x_inv - 0.1}] [expr {$y_rail_k + 0.095}] [expr {$x_logic + 0.3}] [expr {$y_rail_k + 0.385}]
    rect psc [expr {$x_inv + 0.02}] [expr {$y_rail_k + 0.155}] [expr {$x_logic - 0.17}] [expr {$y_rail_k + 0.325}]
    rect mcon [expr {$x_inv + 0.02}] [expr {$y_rail_k + 0.155}] [expr {$x_logic - 0.17}] [expr {$y_rail_k + 0.325}]
    rect locali [expr {$x_inv - 0.06}] [expr {$y_rail_k + 0.155}] [expr {$x_logic - 0.09}] [expr {$y_rail_k + 0.325}]
}
foreach y_rail_k {5.28 15.84} {
    rect nsd [expr {$x_inv - 0.1}] [expr {$y_rail_k + 0.095}] [expr {$x_logic + 0.3}] [expr {$y_rail_k + 0.385}]
    rect nsc [expr {$x_inv + 0.02}] [expr {$y_rail_k + 0.155}] [expr {$x_logic - 0.17}] [expr {$y_rail_k + 0.325}]
    rect mcon [expr {$x_inv + 0.02}] [expr {$y_rail_k + 0.155}] [expr {$x_logic - 0.17}] [expr {$y_rail_k + 0.325}]
    rect locali [expr {$x_inv - 0.06}] [expr {$y_rail_k + 0.155}] [expr {$x_logic - 0.09}] [expr {$y_rail_k + 0.325}]
}
rect nwell [expr {$x_inv - 0.3}] 2.44 $x_logic 8.6
rect nwell [expr {$x_inv - 0.3}] 13.0 $x_logic 19.16

# tracks, inp and inn out to the left edge
# aq and aqb drop to the clock tracks of latches C and D past latch B.
foreach net {inp inn} {
    lappend track_x(AB,$net) 0
}
foreach net {aq aqb} x [list [expr {$xmid(B) + 2.3}] [expr {$xmid(B) + 2.9}]] {
    set y_ab [track_y AB $net]
    set y_cd [track_y CD $net]
    via1 $x $y_ab square
    via1 $x $y_cd square
    stub $x $y_ab $y_cd
    lappend track_x(AB,$net) $x
    lappend track_x(CD,$net) $x
}
foreach key [array names track_x] {
    lassign [split $key ,] region net
    set y [track_y $region $net]
    set xs [lsort -real $track_x($key)]
    rect metal2 [lindex $xs 0] [expr {$y - $track_w / 2.0}] [lindex $xs end] [expr {$y + $track_w / 2.0}]
}

# logic cell beyond the converter column
box values [on_grid $x_logic]um 0 [on_grid $x_logic]um 0
getcell esparto_prescaler_logic
identify logic

proc logic_pin {pin} {
    global logic_pin x_logic
    lassign $logic_pin($pin) x1 y1 x2 y2
    return [list [expr {$x_logic + $x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x_logic + $x2 * 0.005}] [expr {$y2 * 0.005}]]
}

rect metal1 $x_cml_right 0 $x_logic 0.48
rect metal1 $x_cml_right [expr {$y_vdd - 0.24}] $x_logic [expr {$y_vdd + 0.24}]

# ports
foreach net {inp inn} {
    pin_label $net metal2 0 [expr {[track_y AB $net] - 0.1}] 0.3 [expr {[track_y AB $net] + 0.1}]
}
pin_label ibias metal3 0 [expr {$y_ibias - 0.15}] 0.3 [expr {$y_ibias + 0.15}]
pin_label vdd metal1 0 [expr {$y_vdd - 0.24}] 0.6 [expr {$y_vdd + 0.24}]
pin_label vss metal1 0 [expr {$y_rail - 0.3}] 0.6 [expr {$y_rail + 0.3}]
foreach net {step mux_out} {
    lassign [logic_pin $net] x1 y1 x2 y2
    pin_label $net metal2 $x1 $y1 $x2 $y2
}

select top cell
gds write esparto_prescaler
quit -noprompt
