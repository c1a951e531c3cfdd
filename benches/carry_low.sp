cadrung glitch of the carries to bits 1 to 5, both directions

.include benches/carry_low_codes.spi
.include benches/carry_walk.spi
.end
