# -----------------------------------------------------------------------------
# step_past.toml
# Sample step just above a quarter edge
# -----------------------------------------------------------------------------
# The step is edge_s / 4 raised by one part in ten thousand.
name            = "step_past"
kind            = "activity"
lifetime_years  = 10
edge_s          = 0.1e-9
step_s          = 2.50025e-11
settle_s        = 2e-9
seed            = 1
window_events   = 32
min_dwell_edges = 5
default_load_f  = 10e-15

[default]
probability     = 0.5
toggle_rate_hz  = 50e6
