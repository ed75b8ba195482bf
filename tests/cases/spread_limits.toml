# ==============================================================================
#  spread_limits.toml  --  corners and the sampled trim row
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "ss_hot"
process = "ss"

[[spec]]
name    = "gain_6g5_mismatch"
figure  = "trim.gain_6g5_db"
samples = 2
corners = ["tt", "ss_hot"]

[[spec]]
name   = "s11_band"
figure = "sp.s11_max_db"
max    = -7.0
