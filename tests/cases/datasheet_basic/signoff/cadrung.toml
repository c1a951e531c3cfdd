include = "tests/cases/datasheet_basic/signoff/cadrung.limits.toml"

[[cell]]
name = "cadrung_ladder"
layout = "build/layout/cadrung_ladder.gds"

[[bench]]
name = "static"
deck = "benches/static.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "carry"
deck = "benches/carry.sp"

[[bench]]
name = "model"
command = "true"
cell = "cadrung_ladder"

[[spec]]
name = "offset_sigma"
figure = "static.offset_mv"
max = 1.5
unit = "mV"
samples = 3
statistic = "sigma"
corners = ["tt"]
reason = "a statistic over the samples, one figure at the typical corner"
about = "offset sigma"
