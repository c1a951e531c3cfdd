kind = "analog"

[[cell]]
name = "cadrung_ladder"
layout = "build/layout/cadrung_ladder.gds"

[[bench]]
name = "ladder"
deck = "benches/ladder.sp"

[[spec]]
name = "ladder_inl"
figure = "ladder.inl_lsb"
max = 1.0
unit = "LSB"
about = "INL of the ladder alone"
