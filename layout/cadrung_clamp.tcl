# cadrung_clamp: the output clamp FET with its own substrate ring

source [file join [file dirname [info script]] draw.tcl]
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/cadrung_clamp.gds"}]

# M1: W 30 um as two 15 um fingers around one OUT stripe, so OUT sees one drain's junction;
# the ring is the clamp's own AVSS substrate tie.
row AVSS {
    {nfet name M1 w 15 l 0.5 nf 2 stripes {AVSS OUT AVSS} gates {CLAMP CLAMP}}
}

block cadrung_clamp {OUT CLAMP AVSS}
finish cadrung_clamp $output
quit -noprompt
