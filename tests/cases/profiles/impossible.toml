# -----------------------------------------------------------------------------
# impossible.toml
# Probability too small for the toggle rate and dwell floor
# -----------------------------------------------------------------------------
# At 50 MHz, B's high time of 1% leaves 0.4 ns per high dwell, below the floor
# of five 0.1 ns edges.
name            = "impossible"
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

[pin.B]
probability     = 0.01
toggle_rate_hz  = 50e6
