# cadrung_deglitch: the ladder output's low-pass, res_high_po into cap_mim_m3_1

source [file join [file dirname [info script]] draw.tcl]
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/cadrung_deglitch.gds"}]

# Place R1 to R4 as four 68 um strips in series, all in one orientation
# Strip k runs from n(k) to n(k + 1), so a gradient along the strips moves each alike.
set segments {}
set count 4
for {set k 0} {$k < $count} {incr k} {
    set from [expr {$k == 0 ? "IN" : "n$k"}]
    set to [expr {$k == $count - 1 ? "OUT" : "n[expr {$k + 1}]"}]
    set ends [expr {$k % 2 == 0 ? [list $from $to] : [list $to $from]}]
    lappend segments [list res name R[expr {$k + 1}] w 1.41 l 68 ends $ends]
}
row AVSS $segments

# Place C1 as four 16 um squares in one orientation, bottom plates on AVSS
# The bottom plates' substrate capacitance then sits on the quiet rail.
row AVSS {
    {mim name C1_0 w 16 plates {OUT AVSS}}
    {mim name C1_1 w 16 plates {OUT AVSS}}
}
row AVSS {
    {mim name C1_2 w 16 plates {OUT AVSS}}
    {mim name C1_3 w 16 plates {OUT AVSS}}
}

block cadrung_deglitch {IN OUT AVSS}
finish cadrung_deglitch $output
quit -noprompt
