# cadrung_hold: the ON line's low-pass from AVDD, with its power-down bypass

source [file join [file dirname [info script]] draw.tcl]
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/cadrung_hold.gds"}]

# Place R1 as twenty 100 um strips of 0.35 um in series, all in one orientation
# Strip k runs from n(k) to n(k + 1).
set segments {}
set count 20
for {set k 0} {$k < $count} {incr k} {
    set from [expr {$k == 0 ? "AVDD" : "n$k"}]
    set to [expr {$k == $count - 1 ? "ON" : "n[expr {$k + 1}]"}]
    set ends [expr {$k % 2 == 0 ? [list $from $to] : [list $to $from]}]
    lappend segments [list res name R1_$k w 0.35 l 100 ends $ends]
}
row AVSS $segments

# Place C1 as four 22.5 um squares in one orientation, bottom plates on AVSS
row AVSS {
    {mim name C1_0 w 22.5 plates {ON AVSS}}
    {mim name C1_1 w 22.5 plates {ON AVSS}}
}
row AVSS {
    {mim name C1_2 w 22.5 plates {ON AVSS}}
    {mim name C1_3 w 22.5 plates {ON AVSS}}
}

# Place the power-down bypass M1 in its own AVDD well
row AVDD {
    {pfet name M1 w 2 l 0.5 nf 1 stripes {AVDD ON} gates {PDB}}
}

block cadrung_hold {ON PDB AVDD AVSS}
finish cadrung_hold $output
quit -noprompt
