# -----------------------------------------------------------------------------
# no_toggle.toml
# Pin with probability one half that never toggles
# -----------------------------------------------------------------------------
name            = "no_toggle"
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

[pin.A]
probability     = 0.5
toggle_rate_hz  = 0
