# cadrung_bias: the beta multiplier, its enables and its start-up branch

source [file join [file dirname [info script]] draw.tcl]
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/cadrung_bias.gds"}]

# Place the multiplier's NMOS with M5 centred among the eight units of its K device M6 to M13
# A gradient across the row then moves both sides of the ratio alike. R1 is one 186 um strip beside
# them, so no head or bend adds to the 43 kOhm that sets the current.
set unit {nfet w 10 l 2 nf 1}
set row0 [list [list {*}$unit name MD0 stripes {AVSS AVSS} gates {AVSS}]]
foreach k {6 7 8 9} {
    lappend row0 [list {*}$unit name M$k stripes {pair_source PBIAS} gates {pair_gate}]
}
lappend row0 [list {*}$unit name M5 stripes {AVSS pair_gate} gates {pair_gate}]
foreach k {10 11 12 13} {
    lappend row0 [list {*}$unit name M$k stripes {PBIAS pair_source} gates {pair_gate}]
}
lappend row0 [list {*}$unit name MD1 stripes {AVSS AVSS} gates {AVSS}]
lappend row0 {res name R1 w 1.41 l 186 ends {AVSS pair_source}}
row AVSS $row0

# Place the NBIAS reference, the enables' NMOS and the start-up branch beside the multiplier
row AVSS {
    {nfet name M4 w 2 l 4 nf 1 stripes {AVSS NBIAS} gates {NBIAS}}
    {nfet name M21 w 2 l 4 nf 1 stripes {AVSS kick} gates {NBIAS}}
    {nfet name M19 w 0.5 l 10 nf 1 stripes {kick_tail PBIAS} gates {kick}}
    {nfet name M20 w 1 l 1 nf 1 stripes {AVSS kick_tail} gates {EN}}
    {nfet name M15 w 1 l 1 nf 1 stripes {AVSS ENB} gates {EN}}
    {nfet name M17 w 1 l 1 nf 1 stripes {AVSS NBIAS} gates {ENB}}
    {nfet name M22 w 1 l 1 nf 1 stripes {AVSS pair_gate} gates {ENB}}
}

# Place the PMOS mirror with the PBIAS diode M2 between its copies M1 and M3
# The start-up capacitor follows with its bottom plate on AVDD, where it lifts kick at power-up.
row AVDD {
    {pfet name M1 w 4 l 4 nf 1 stripes {AVDD pair_gate} gates {PBIAS}}
    {pfet name M2 w 4 l 4 nf 1 stripes {AVDD PBIAS} gates {PBIAS}}
    {pfet name M3 w 4 l 4 nf 1 stripes {AVDD NBIAS} gates {PBIAS}}
    {pfet name M14 w 1 l 1 nf 1 stripes {AVDD ENB} gates {EN}}
    {pfet name M16 w 1 l 1 nf 1 stripes {AVDD PBIAS} gates {EN}}
    {pfet name M18 w 1 l 1 nf 1 stripes {AVDD kick} gates {EN}}
    {mim name C1 w 8 plates {kick AVDD}}
}

block cadrung_bias {EN PBIAS NBIAS AVDD AVSS}
finish cadrung_bias $output
quit -noprompt
