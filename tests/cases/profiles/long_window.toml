# -----------------------------------------------------------------------------
# long_window.toml
# Every pin at 1 MHz, so the window lasts 32 us
# -----------------------------------------------------------------------------
name            = "long_window"
kind            = "activity"
lifetime_years  = 10
edge_s          = 0.04e-9
step_s          = 2e-12
settle_s        = 2e-9
seed            = 1
window_events   = 32
min_dwell_edges = 5
default_load_f  = 10e-15

[default]
probability     = 0.5
toggle_rate_hz  = 1e6
