# ==============================================================================
#  spread_config.toml  --  two corners and two samples for the spread tests
# ==============================================================================

include = ["tests/cases/spread_limits.toml"]

[[spec]]
name   = "gain_6g5"
figure = "trim.gain_6g5_db"
min    = 16.0
max    = 19.0
