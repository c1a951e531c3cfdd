kind = "analog"

[[cell]]
name = "cadrung_clamp"
layout = "build/layout/cadrung_clamp.gds"

[[bench]]
name = "clamp"
deck = "benches/clamp.sp"

[[spec]]
name = "clamp_leak"
figure = "clamp.leak_na"
max = 1.0
unit = "nA"
about = "clamp leakage"
corners = ["ff"]
