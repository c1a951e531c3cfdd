# cadrung_buffer: the two-stage output buffer

source [file join [file dirname [info script]] draw.tcl]
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/cadrung_buffer.gds"}]

# Run OUT and the first stage at the bottom of each channel, away from ENB
# ENB follows AVDD in power-down, and 19 fF from it lifted OUT 11 mV during the AVDD ramp at ss.
set draw::first {OUT AVSS comp stage1 mirror tail pullup}

# Size the matched pairs' fingers: eight a device in two rows, each under 30 um so that its middle
# lies within the 15 um that the latch-up rules allow from its ring
set pair_w 18.75
set mirror_w 15

# Build one row of a matched pair, two fingers to a drain stripe, a dummy drain at each end, and
# sources and dummies on the common net
proc pair_row {name kind w l common drains gate_of} {
    set stripes {}
    set gates {}
    foreach drain $drains {
        set gate [dict get $gate_of $drain]
        lappend stripes $common $drain
        lappend gates $gate $gate
    }
    lappend stripes $common
    return [list $kind name $name w $w l $l nf [expr {2 * [llength $drains]}] stripes $stripes gates $gates]
}

# Place C1 as four 22.5 um squares in two rows below everything else, away from the pair
# The bottom plates go on OUT, whose low impedance takes their substrate capacitance.
row AVSS {
    {mim name C1_0 w 22.5 plates {comp OUT}}
    {mim name C1_1 w 22.5 plates {comp OUT}}
}
row AVSS {
    {mim name C1_2 w 22.5 plates {comp OUT}}
    {mim name C1_3 w 22.5 plates {comp OUT}}
}

# Place the NMOS on AVSS
# The mirror M3 and M4 form a cross quad: dummy, M3, M4, M4, M3, dummy in the upper row and M3 and
# M4 traded in the lower one, so both centroids fall on the quad's centre and each end finger has a
# neighbour like the inner ones. The nulling resistor R1 sits at the row's far end, away from the pair.
set mirror_gates {AVSS AVSS mirror mirror stage1 mirror}
row AVSS [list [pair_row MMB nfet $mirror_w 6 AVSS {AVSS stage1 mirror mirror stage1 AVSS} $mirror_gates]]
set output_stripes {}
for {set k 0} {$k < 10} {incr k} { lappend output_stripes AVSS OUT }
lappend output_stripes AVSS
row AVSS [list \
    [pair_row MMA nfet $mirror_w 6 AVSS {AVSS mirror stage1 stage1 mirror AVSS} $mirror_gates] \
    [list nfet name M32 w 20 l 2 nf 20 stripes $output_stripes gates [lrepeat 20 stage1]] \
    {nfet name M41 w 1 l 0.5 nf 1 stripes {AVSS ENB} gates {EN}} \
    {nfet name M42 w 1 l 0.5 nf 1 stripes {AVSS tail} gates {ENB}} \
    {nfet name M43 w 1 l 0.5 nf 1 stripes {AVSS stage1} gates {ENB}} \
    {nfet name M44 w 1 l 0.5 nf 1 stripes {AVSS mirror} gates {ENB}} \
    {nfet name M46 w 1 l 0.5 nf 1 stripes {AVSS pullup} gates {ENB}} \
    {nfet name M47 w 1 l 0.5 nf 1 stripes {AVSS mirror} gates {CLAMP}} \
    {res name R1 w 1.41 l 50 ends {comp stage1}} \
]

# Place the current sources on AVDD in one row of 4 um by 4 um fingers
# A dummy drain opens the row, then the tail source M5 (ten fingers) and the pull-up M11
# (twenty-five), all from PBIAS, and the enable switches follow.
set stripes {AVDD AVDD}
set gates {AVDD AVDD}
for {set k 0} {$k < 5} {incr k} { lappend stripes AVDD tail_supply; lappend gates PBIAS PBIAS }
for {set k 0} {$k < 12} {incr k} { lappend stripes AVDD pullup; lappend gates PBIAS PBIAS }
lappend stripes AVDD pullup
lappend gates PBIAS
row AVDD [list \
    [list pfet name MS w 4 l 4 nf 37 stripes $stripes gates $gates] \
    {pfet name M10 w 4 l 0.5 nf 1 stripes {tail_supply tail} gates {ENB}} \
    {pfet name M31 w 4 l 0.5 nf 1 stripes {pullup OUT} gates {ENB}} \
    {pfet name M40 w 1 l 0.5 nf 1 stripes {AVDD ENB} gates {EN}} \
    {pfet name M45 w 1 l 0.5 nf 1 stripes {AVDD tail_supply} gates {EN}} \
]

# Place the input pair in its own well on tail, as a cross quad
# The lower row is dummy, M1, M2, M2, M1, dummy and the upper one has M1 and M2 traded.
set pair_gates {tail tail stage1 INP mirror INN}
row tail [list [pair_row MPA pfet $pair_w 6 tail {tail stage1 mirror mirror stage1 tail} $pair_gates]]
row tail [list [pair_row MPB pfet $pair_w 6 tail {tail mirror stage1 stage1 mirror tail} $pair_gates]]

block cadrung_buffer {INP INN OUT EN CLAMP PBIAS NBIAS AVDD AVSS}
finish cadrung_buffer $output
quit -noprompt
