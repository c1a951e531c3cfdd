# Row drawing for the signal path

namespace eval draw {
    variable rows {}
    variable track 1.0
    variable first {}
    variable placed_rows {}
}

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y h} {
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1_at {x y} {
    pad metal1 $x $y 0.215
    pad metal2 $x $y 0.215
    pad via1 $x $y 0.13
}

proc via2_at {x y} {
    pad metal2 $x $y 0.245
    pad metal3 $x $y 0.245
    pad via2 $x $y 0.16
}

proc via3_at {x y} {
    pad metal3 $x $y 0.3
    pad metal4 $x $y 0.3
    pad via3 $x $y 0.16
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Return an item's width, height and taps {net side x y layer width}
# The offsets are the kit generators' in um, read from their GDS. A FET drawn with botc 0 has its ring
# centre line on its boundary, its diffusion from 0.655 to w + 0.655, stripe k at 0.67 + k (l + 0.29),
# and its gate contacts above. A tap's side is down to the buses below its row, or up.
proc draw::item_geometry {item} {
    set kind [lindex $item 0]
    set p [dict create {*}[lrange $item 1 end]]
    set taps {}
    switch $kind {
        nfet - pfet {
            set w [dict get $p w]
            set l [dict get $p l]
            set nf [dict get $p nf]
            set pitch [expr {$l + 0.29}]
            set width [expr {$nf * $pitch + 1.34}]
            set lift [expr {$kind eq "nfet" ? 0.0 : 0.045}]
            set height [expr {$w + 1.62 + $lift}]
            set k 0
            foreach net [dict get $p stripes] {
                lappend taps [list $net down [expr {0.67 + $k * $pitch}] 0.655 metal1 0.23]
                incr k
            }
            set k 0
            foreach net [dict get $p gates] {
                set strap [expr {$w + 0.815 + $lift}]
                lappend taps [list $net up [expr {0.815 + $k * $pitch + $l / 2.0}] $strap metal1 0.3]
                incr k
            }
            if {[llength [dict get $p stripes]] != $nf + 1 || [llength [dict get $p gates]] != $nf} {
                error "[dict get $p name]: $nf fingers need [expr {$nf + 1}] stripes and $nf gates"
            }
        }
        res {
            set l [dict get $p l]
            set width [expr {[dict get $p w] > 1.0 ? 2.66 : 1.6}]
            set height [expr {$l + 5.41}]
            set x [expr {[dict get $p w] > 1.0 ? 1.33 : 0.8}]
            lassign [dict get $p ends] bottom top
            lappend taps [list $bottom down $x 0.655 metal1 0.25]
            lappend taps [list $top up $x [expr {$height - 0.655}] metal1 0.25]
        }
        mim {
            set s [dict get $p w]
            set width [expr {$s + 1.86}]
            set height [expr {$s + 0.4}]
            lassign [dict get $p plates] top bottom
            lappend taps [list $bottom down [expr {$s / 2.0}] 0.0 metal3 1.0]
            lappend taps [list $top up [expr {$s / 2.0}] [expr {$s - 0.5}] metal4 1.0]
        }
        default { error "unknown item kind $kind" }
    }
    return [list $width $height $taps]
}

# Name the kind and size that decide whether two rings can share a line
proc draw::shape {item} {
    set p [dict create {*}[lrange $item 1 end]]
    set shape [lindex $item 0]
    foreach key {w l nf} {
        if {[dict exists $p $key]} { lappend shape [dict get $p $key] }
    }
    return $shape
}

# Draw one item with its generator, its lower left at x y
proc draw::place {item x y} {
    set kind [lindex $item 0]
    set p [dict create {*}[lrange $item 1 end]]
    box ${x}um ${y}um ${x}um ${y}um
    switch $kind {
        nfet - pfet {
            magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 [dict get $p name] \
                w [dict get $p w] l [dict get $p l] nf [dict get $p nf] guard 1 botc 0
        }
        res {
            set type [expr {[dict get $p w] > 1.0 ? "1p41" : "0p35"}]
            magic::gencell sky130::sky130_fd_pr__res_high_po_$type [dict get $p name] \
                w [dict get $p w] l [dict get $p l] guard 1 hv_guard 1
        }
        mim {
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 [dict get $p name] \
                w [dict get $p w] l [dict get $p w]
        }
    }
}

# Order a channel's nets: those in draw::first at its lowest tracks, in that order, then the rest
proc draw::track_order {nets} {
    set ordered {}
    foreach net $draw::first {
        if {$net in $nets} { lappend ordered $net }
    }
    foreach net [lsort $nets] {
        if {$net ni $ordered} { lappend ordered $net }
    }
    return $ordered
}

# Add a row: the ring's net, then its items left to right
proc row {ring items} {
    lappend draw::rows [list $ring $items]
}

# Draw every row, the buses, the spines and the port labels
# Below each row the source and drain stripes, and resistor and capacitor bottoms, drop to metal2 buses
# of their nets, and above it the gates and tops rise to buses of their own. A metal3 spine at the left
# edge joins a net's buses and carries its port label at the top edge.
proc block {name ports} {
    set track $draw::track
    cellname create $name
    load $name
    drc off

    # Stack the rows: each row's buses below it, the row, and its buses above it
    set y 0.0
    set channels {}
    set draw::placed_rows {}
    set ring_ties {}
    set spine_span [dict create]
    set row_index 0
    foreach row $draw::rows {
        lassign $row ring items
        set placed {}
        set x 0.0
        set previous ""
        set height 0.0
        set bridges {}
        foreach item $items {
            set kind [lindex $item 0]
            lassign [draw::item_geometry $item] width item_height taps
            set shape [draw::shape $item]
            if {$previous ne "" && ($kind eq "mim" || $previous eq "mim")} {
                set x [expr {$x + 3.0}]
            } elseif {$previous ne "" && ($shape ne $previous_shape || $kind eq "nfet")} {
                # Leave a gap filled with tap where rings can't share a line: unlike rings may not
                # partly overlap, and two abutting nfets' HV implants would come 0.68 um apart (hvntm.2)
                lappend bridges [list $kind $x [expr {$x + 0.8}] [expr {min($item_height, $previous_height)}]]
                set x [expr {$x + 0.8}]
            }
            lappend placed [list $item $x $width $item_height $taps]
            set height [expr {max($height, $item_height)}]
            set x [expr {$x + $width}]
            set previous $kind
            set previous_shape $shape
            set previous_height $item_height
        }

        # Collect the nets below and above, with the ring's below
        set down {}
        set up {}
        foreach entry $placed {
            foreach tap [lindex $entry 4] {
                set net [lindex $tap 0]
                if {[lindex $tap 1] eq "down"} {
                    if {$net ni $down} { lappend down $net }
                } elseif {$net ni $up} {
                    lappend up $net
                }
            }
        }
        if {$ring ni $down} { lappend down $ring }
        set down [draw::track_order $down]
        set up [draw::track_order $up]

        # Place the buses below, the row above them, and its own buses above it
        set below_bottom [expr {$y + 0.5}]
        set row_y [expr {$below_bottom + [llength $down] * $track + 1.5}]
        set above_bottom [expr {$row_y + $height + 2.5}]
        lappend channels [list down$row_index $below_bottom $down]
        lappend channels [list up$row_index $above_bottom $up]
        lappend draw::placed_rows [list $row_index $ring $row_y $placed $bridges]
        set y [expr {$above_bottom + [llength $up] * $track + 1.0}]
        incr row_index
    }
    set top_y [expr {$y + 1.0}]

    # Give each net its track in each channel
    set track_y [dict create]
    foreach channel $channels {
        lassign $channel cname bottom nets
        set k 0
        foreach net $nets {
            dict set track_y $cname $net [expr {$bottom + 0.25 + $k * $track}]
            incr k
        }
    }

    # Draw the devices and run each tap to its bus
    set bus_x [dict create]
    foreach placed_row $draw::placed_rows {
        lassign $placed_row row_index ring row_y placed bridges
        foreach bridge $bridges {
            lassign $bridge kind left right bridge_height
            set top [expr {$row_y + $bridge_height + 0.145}]
            if {$kind eq "pfet"} {
                paint_box mvnsubdiff [expr {$left - 0.145}] [expr {$row_y - 0.145}] [expr {$right + 0.145}] $top
                paint_box nwell $left [expr {$row_y - 0.475}] $right [expr {$top + 0.33}]
            } else {
                paint_box mvpsubdiff [expr {$left - 0.145}] [expr {$row_y - 0.145}] [expr {$right + 0.145}] $top
            }
        }
        set group_left ""
        set last_right ""
        foreach entry $placed {
            lassign $entry item x width height taps
            set kind [lindex $item 0]
            draw::place $item $x $row_y
            foreach tap $taps {
                lassign $tap net side tx ty layer tw
                set cname [expr {$side eq "down" ? "down$row_index" : "up$row_index"}]
                set by [dict get $track_y $cname $net]
                set ax [expr {$x + $tx}]
                set ay [expr {$row_y + $ty}]
                set half [expr {$tw / 2.0}]
                if {$layer eq "metal1"} {
                    paint_box metal1 [expr {$ax - $half}] [expr {min($ay, $by)}] [expr {$ax + $half}] [expr {max($ay, $by)}]
                    via1_at $ax $by
                } elseif {$layer eq "metal3"} {
                    paint_box metal3 [expr {$ax - $half}] $by [expr {$ax + $half}] [expr {$ay + 0.5}]
                    via2_at $ax $by
                } else {
                    # Lift the top plate on metal4 1.34 um clear of the bottom plate (capm.11)
                    set lift [expr {$row_y + $height + 1.6}]
                    paint_box metal4 [expr {$ax - $half}] $ay [expr {$ax + $half}] [expr {$lift + 0.3}]
                    via3_at $ax $lift
                    paint_box metal3 [expr {$ax - $half}] [expr {$lift - 0.3}] [expr {$ax + $half}] $by
                    via2_at $ax $by
                }
                dict lappend bus_x "$cname $net" $ax
            }

            # Tie each end of a group of joined rings with a metal1 strip
            if {$kind ne "mim"} {
                if {$group_left eq ""} {
                    set group_left $x
                    lappend ring_ties [list $row_index $ring $x $row_y $height]
                }
                set last_right [list $row_index $ring [expr {$x + $width}] $row_y $height]
            } else {
                if {$last_right ne ""} { lappend ring_ties $last_right }
                set group_left ""
                set last_right ""
            }
        }
        if {$last_right ne ""} { lappend ring_ties $last_right }
    }
    foreach tie $ring_ties {
        lassign $tie row_index ring rx ry height
        set by [dict get $track_y down$row_index $ring]
        paint_box metal1 [expr {$rx - 0.115}] $by [expr {$rx + 0.115}] [expr {$ry + $height - 0.6}]
        for {set cy [expr {$ry + 0.6}]} {$cy < $ry + $height - 0.8} {set cy [expr {$cy + 2.0}]} {
            pad mcon $rx $cy 0.085
        }
        via1_at $rx $by
        dict lappend bus_x "down$row_index $ring" $rx
    }

    # Give a spine to each port and to each net on more than one bus
    set channels_of [dict create]
    dict for {key xs} $bus_x {
        lassign $key cname net
        dict lappend channels_of $net $cname
    }
    set spine_nets $ports
    dict for {net cnames} $channels_of {
        if {[llength $cnames] > 1 && $net ni $spine_nets} { lappend spine_nets $net }
    }
    set spine_x [dict create]
    set k 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {-2.0 - $k * $track}]
        incr k
    }

    # Draw the buses, each with a via onto its spine
    dict for {key xs} $bus_x {
        lassign $key cname net
        set by [dict get $track_y $cname $net]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set left [expr {min($left, $sx)}]
            via2_at $sx $by
            dict lappend spine_span $net $by
        }
        paint_box metal2 [expr {$left - 0.25}] [expr {$by - 0.25}] [expr {$right + 0.25}] [expr {$by + 0.25}]
    }

    # Run the spines up to the top edge and label the ports there
    dict for {net sx} $spine_x {
        set bottom [expr {[dict exists $spine_span $net] ? [tcl::mathfunc::min {*}[dict get $spine_span $net]] : $top_y - 2.0}]
        paint_box metal3 [expr {$sx - 0.25}] [expr {$bottom - 0.25}] [expr {$sx + 0.25}] $top_y
        if {$net in $ports} {
            pin $net metal3 [expr {$sx - 0.25}] [expr {$top_y - 0.5}] [expr {$sx + 0.25}] $top_y
        }
    }

    return $top_y
}

# Check Magic's rules, write the GDS and report the size
proc finish {name output} {
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc listall count total]
    if {$count > 0} {
        foreach {why boxes} [drc listall why] { puts "$name: drc: $why ([llength $boxes]) at [lrange $boxes 0 2]" }
    }
    set size [box size]
    set width [expr {[lindex $size 0] * [cif scale out]}]
    set height [expr {[lindex $size 1] * [cif scale out]}]
    puts [format "%s: %.2f x %.2f um, %.0f um2, %d Magic DRC errors" $name $width $height [expr {$width * $height}] $count]
    gds write $output
    puts "$name: wrote $output"
}
