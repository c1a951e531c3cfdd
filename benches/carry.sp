cadrung glitch of the carries to bits 6 to 9, both directions

.include benches/carry_codes.spi
.include benches/carry_walk.spi
.end
