kind = "models"

[[spec]]
name = "inl"
figure = "static.inl_lsb"
max = 1.0
unit = "LSB"
about = "INL, largest magnitude"

[[spec]]
name = "inl_mismatch"
figure = "static.inl_lsb"
max = 1.0
unit = "LSB"
samples = 30
about = "INL in every mismatch sample"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40.0
unit = "dB"
about = "AVDD rejection at 100 kHz, midscale"

[[spec]]
name = "carry_glitch"
figure = "carry.glitch_lsb"
max = 1.0
unit = "LSB"
about = "carry glitch"

[[spec]]
name = "model_noise"
figure = "model.noise_uv"
unit = "uV"
corners = ["tt"]
stretch = true
about = "output noise"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0.0
corners = ["tt"]
about = "failed checks of the logic bench"
