# -----------------------------------------------------------------------------
# slow_select.toml
# Select pin at a hundredth of the data rate
# -----------------------------------------------------------------------------
# S toggles 0.32 times per window, so it is held at each level in turn and
# each window is weighted by the chance of that level.
name            = "slow_select"
kind            = "activity"
lifetime_years  = 10
edge_s          = 0.1e-9
step_s          = 2e-12
settle_s        = 2e-9
seed            = 1
window_events   = 32
min_dwell_edges = 5
default_load_f  = 10e-15

[default]
probability     = 0.5
toggle_rate_hz  = 50e6

[pin.S]
probability     = 0.3
toggle_rate_hz  = 0.5e6
