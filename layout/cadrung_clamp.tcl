# cadrung_clamp: the output clamp FET with its own substrate ring

source [file join [file dirname [info script]] draw.tcl]
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/cadrung_clamp.gds"}]

# Draw M1 as two 15 um fingers around one OUT stripe, inside its own AVSS substrate ring
# OUT then carries one drain junction for the 30 um.
row AVSS {
    {nfet name M1 w 15 l 0.5 nf 2 stripes {AVSS OUT AVSS} gates {CLAMP CLAMP}}
}

block cadrung_clamp {OUT CLAMP AVSS}
finish cadrung_clamp $output
quit -noprompt
