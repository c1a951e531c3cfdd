# cadrung_ladder unit array

# Every length is in um. The resistor of a unit is centred on y = 0 and its FET sits above it, so the
# resistor heads face the routing channels. Magic's internal grid is 5 nm, so keep every figure on it.

set output [expr {[info exists env(LADDER_GDS)] ? $env(LADDER_GDS) : "build/layout/cadrung_ladder.gds"}]

# Placement, left to right
# layout/place_ladder.py writes this table. It keeps each thermometer leg's centroid on the centre
# column, which centres the binary section too, and orders the cells against linear and quadratic
# resistance gradients. D is a dummy.
set placement {
    D D B6_gnd E0 B3_gnd T5_gnd A0 A2
    T3_gnd T2_ref B0_ref B3_ref T0_gnd T1_ref A5 B2_top
    B0_top T4_ref T4_top B1_top B1_gnd T0_top T6_ref B6_ref
    T1_gnd B4_ref B1_ref T6_gnd B5_ref A_top B5_top T2_top
    T6_top A4 B3_top T3_top T5_ref B0_gnd T3_ref B6_top
    T5_top T2_gnd B2_ref B4_gnd T1_top A3 T4_gnd B4_top
    T0_ref B2_gnd E1 A1 B5_gnd D D
}

# Unit geometry from the kit's generators
set pitch 2.66
set fet_y 234.515
set res_half 218.705
set fet_half_w 1.065
set fet_half_h 15.81

# Wiring lanes of a column, on metal3
set drain_lane {-0.66 -0.24}
set gate_lane {0.10 0.52}
set res_lane {0.10 0.52}

# Channel levels
set on_track {253.0 253.6}
set avss_band {254.4 272.4}
set vref_band {273.2 291.2}
set pin_top 293.0
set track_top -219.6
set track_width 0.5
set track_pitch 1.0
set wide_lane {-0.95 0.05}
set wide_bottom -217.2
set band_left -6.0

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via2_at {x y} {
    paint_box via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Cell connections as in spice/gen_ladder.py: switch end, resistor end, gate
proc connections {cell} {
    if {$cell eq "D"} { return {AVSS AVSS AVSS} }
    if {[regexp {^([TB])(\d)_(top|ref|gnd)$} $cell -> kind index role]} {
        set node [expr {$kind eq "T" ? "LOUT" : "N$index"}]
        set middle "${kind}${index}_mid"
        set prefix [expr {$kind eq "T" ? "S" : "B"}]
        switch $role {
            top { return [list $middle $node ON] }
            ref { return [list VREF $middle ${prefix}R_$index] }
            gnd { return [list AVSS $middle ${prefix}G_$index] }
        }
    }
    if {$cell eq "A_top"} { return {N6 LOUT ON} }
    if {[regexp {^A(\d)$} $cell -> index]} { return [list N$index N[expr {$index + 1}] ON] }
    if {$cell eq "E0"} { return {E_mid N0 ON} }
    if {$cell eq "E1"} { return {AVSS E_mid ON} }
    error "unknown cell $cell"
}

# Start from an empty top cell in the run folder
set root [pwd]
file mkdir [file dirname $output]
cd [file dirname $output]
drc off


# Draw the unit: one FET over one resistor, joined by its middle node
cellname create cadrung_unit_cell
load cadrung_unit_cell
box -1.33um -${res_half}um -1.33um -${res_half}um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 resistor w 1.41 l 432 guard 1 hv_guard 1
set fet_x [expr {-$fet_half_w}]
set fet_y0 [expr {$fet_y - $fet_half_h}]
box ${fet_x}um ${fet_y0}um ${fet_x}um ${fet_y0}um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 switch w 30 l 0.5 nf 1 guard 1 botc 0

# Join the FET rings across the gap to the next column
set ring_low [expr {$fet_y - 15.955}]
set ring_high [expr {$fet_y + 15.955}]
paint_box mvpsubdiff 1.15 $ring_low [expr {$pitch - 1.15}] $ring_high

# Tie the middle node: FET source strip down onto the resistor head
paint_box metal1 0.28 217.0 0.51 [expr {$fet_y - 15.0}]

# Take the drain up to metal3
set drain_via [expr {$fet_y + 12.0}]
paint_box metal1 -0.64 [expr {$drain_via - 0.1}] -0.28 [expr {$drain_via + 0.5}]
paint_box via1 -0.59 [expr {$drain_via + 0.07}] -0.33 [expr {$drain_via + 0.33}]
paint_box metal2 -0.66 [expr {$drain_via - 0.05}] -0.24 [expr {$drain_via + 1.1}]
paint_box via2 -0.61 [expr {$drain_via + 0.7}] -0.29 [expr {$drain_via + 1.02}]
paint_box metal3 -0.66 [expr {$drain_via + 0.65}] -0.24 [expr {$drain_via + 1.25}]

# Take the gate up to metal3 above the ring
set gate_pad [expr {$fet_y + 15.005}]
paint_box metal1 -0.2 $gate_pad 0.5 [expr {$gate_pad + 0.55}]
paint_box via1 0.18 [expr {$gate_pad + 0.15}] 0.44 [expr {$gate_pad + 0.41}]
set gate_via [expr {$fet_y + 16.8}]
paint_box metal2 0.1 [expr {$gate_pad + 0.1}] 0.52 [expr {$gate_via + 0.37}]
paint_box via2 0.15 $gate_via 0.47 [expr {$gate_via + 0.32}]
paint_box metal3 0.1 [expr {$gate_via - 0.05}] 0.52 [expr {$gate_via + 0.37}]

# Take the resistor foot down to metal3
paint_box via1 0.17 -216.6 0.43 -216.34
paint_box metal2 0.1 -217.95 0.52 -216.29
paint_box via2 0.15 -217.9 0.47 -217.58
paint_box metal3 0.1 -218.15 0.52 -217.53

# Place the columns and run each lane to its band, track or pin
cellname create cadrung_ladder
load cadrung_ladder
lassign $drain_lane drain_left drain_right
lassign $gate_lane gate_left gate_right
set lane_top [expr {$fet_y + 12.65}]
set gate_bottom [expr {$fet_y + 16.75}]
set vref_via [expr {[lindex $vref_band 1] - 0.5}]
set avss_via [expr {[lindex $avss_band 1] - 0.5}]
set on_via [expr {([lindex $on_track 0] + [lindex $on_track 1]) / 2.0}]
set bottom_nets [dict create]
set on_columns {}
set column 0
foreach cell $placement {
    set x [expr {$column * $pitch}]
    box ${x}um 0um ${x}um 0um
    getcell cadrung_unit_cell child 0 0 parent ${x}um 0um
    lassign [connections $cell] switch_net resistor_net gate_net
    set drain_x [expr {$x + ($drain_left + $drain_right) / 2.0}]
    set gate_x [expr {$x + ($gate_left + $gate_right) / 2.0}]

    # Switch end up to a band, or down to a channel track
    if {$switch_net eq "VREF"} {
        paint_box metal3 [expr {$x + $drain_left}] $lane_top [expr {$x + $drain_right}] [lindex $vref_band 1]
        via2_at $drain_x $vref_via
    } elseif {$switch_net eq "AVSS"} {
        paint_box metal3 [expr {$x + $drain_left}] $lane_top [expr {$x + $drain_right}] [lindex $avss_band 1]
        via2_at $drain_x $avss_via
    } else {
        dict lappend bottom_nets $switch_net [list $x drain]
    }

    # Resistor end down to a channel track, or onto the ring on a dummy
    if {$cell eq "D"} {
        paint_box metal1 [expr {$x - 0.2}] -218.85 [expr {$x + 0.2}] -217.9
        paint_box mcon [expr {$x - 0.085}] -218.79 [expr {$x + 0.085}] -218.62
    } else {
        dict lappend bottom_nets $resistor_net [list $x resistor]
    }

    # Gate to the ring and the AVSS band on a dummy, to the ON track if held on, else to its pin
    if {$cell eq "D"} {
        paint_box metal1 [expr {$x - 0.2}] [expr {$fet_y + 15.005}] [expr {$x + 0.5}] [expr {$fet_y + 15.96}]
        paint_box mcon $x [expr {$fet_y + 15.725}] [expr {$x + 0.17}] [expr {$fet_y + 15.895}]
        paint_box metal3 [expr {$x + $gate_left}] $gate_bottom [expr {$x + $gate_right}] [lindex $avss_band 1]
        via2_at $gate_x $avss_via
    } elseif {$gate_net eq "ON"} {
        paint_box metal3 [expr {$x + $gate_left}] $gate_bottom [expr {$x + $gate_right}] [lindex $on_track 1]
        via2_at $gate_x $on_via
        lappend on_columns $x
    } else {
        paint_box metal3 [expr {$x + $gate_left}] $gate_bottom [expr {$x + $gate_right}] $pin_top
        pin $gate_net metal3 [expr {$x + $gate_left}] [expr {$pin_top - 0.42}] [expr {$x + $gate_right}] $pin_top
    }
    incr column
}
set right_edge [expr {($column - 1) * $pitch + 1.5}]

# Draw the VREF and AVSS bands and the ON track on metal2, ports at the left edge
paint_box metal2 $band_left [lindex $vref_band 0] $right_edge [lindex $vref_band 1]
paint_box metal2 $band_left [lindex $avss_band 0] $right_edge [lindex $avss_band 1]
set on_right [expr {[lindex [lsort -real $on_columns] end] + 0.8}]
paint_box metal2 $band_left [lindex $on_track 0] $on_right [lindex $on_track 1]
pin VREF metal2 $band_left [lindex $vref_band 0] [expr {$band_left + 2.0}] [lindex $vref_band 1]
pin AVSS metal2 $band_left [lindex $avss_band 0] [expr {$band_left + 2.0}] [lindex $avss_band 1]
pin ON metal2 $band_left [lindex $on_track 0] [expr {$band_left + 2.0}] [lindex $on_track 1]

# Assign the channel nets to tracks, left edge first
set spans {}
dict for {net taps} $bottom_nets {
    set xs {}
    foreach tap $taps {
        lappend xs [lindex $tap 0]
    }
    set xs [lsort -real $xs]
    set left [expr {$net eq "LOUT" ? $band_left : [lindex $xs 0] - 0.8}]
    lappend spans [list $net $left [expr {[lindex $xs end] + 0.8}]]
}
set spans [lsort -real -index 1 $spans]
set track_ends {}
set track_of [dict create]
foreach span $spans {
    lassign $span net left right
    set chosen -1
    for {set track 0} {$track < [llength $track_ends]} {incr track} {
        if {[lindex $track_ends $track] < $left - 0.4} {
            set chosen $track
            break
        }
    }
    if {$chosen < 0} {
        set chosen [llength $track_ends]
        lappend track_ends $right
    } else {
        lset track_ends $chosen $right
    }
    dict set track_of $net $chosen
}

# Draw the channel tracks and drop each lane onto its track
foreach span $spans {
    lassign $span net left right
    set track [dict get $track_of $net]
    set top [expr {$track_top - $track * $track_pitch}]
    set bottom [expr {$top - $track_width}]
    if {$net eq "LOUT"} {
        pin LOUT metal2 $left $bottom [expr {$left + 2.0}] $top
    }
    paint_box metal2 $left $bottom $right $top
    foreach tap [dict get $bottom_nets $net] {
        lassign $tap x end
        if {$end eq "drain"} {
            lassign $drain_lane lane_left lane_right
            set upper $lane_top

            # Widen a held-on cell's long lane to 1 um where its column is free, from about 55 to 25 Ohm
            lassign $wide_lane wide_left wide_right
            paint_box metal3 [expr {$x + $wide_left}] $wide_bottom [expr {$x + $wide_right}] $lane_top
        } else {
            lassign $res_lane lane_left lane_right
            set upper -217.53
        }
        paint_box metal3 [expr {$x + $lane_left}] $bottom [expr {$x + $lane_right}] $upper
        via2_at [expr {$x + ($lane_left + $lane_right) / 2.0}] [expr {($top + $bottom) / 2.0}]
    }
}

# Write the GDS
select top cell
puts "cadrung_ladder: [llength $placement] columns, [llength $track_ends] channel tracks"
cd $root
gds write $output
puts "cadrung_ladder: wrote $output"
quit -noprompt
