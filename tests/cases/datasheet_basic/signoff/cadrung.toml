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
