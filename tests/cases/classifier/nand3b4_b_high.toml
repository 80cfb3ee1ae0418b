# -----------------------------------------------------------------------------
# nand3b4_b_high.toml
# nand3b_4 with B held high while C toggles on slow edges
# -----------------------------------------------------------------------------
# The B nfets in the middle of the stack conduct with their gate high at 0.10
# to 0.14 V of VDS while C switches. They are in the linear region and must
# book BTI, never HCI.
name            = "nand3b4_b_high"
kind            = "activity"
lifetime_years  = 10
edge_s          = 1e-9
step_s          = 2e-12
settle_s        = 2e-9
seed            = 1
window_events   = 32
min_dwell_edges = 5
default_load_f  = 10e-15

[default]
probability     = 0.5
toggle_rate_hz  = 50e6

[pin.A_N]
probability     = 0.0
toggle_rate_hz  = 0

[pin.B]
probability     = 1.0
toggle_rate_hz  = 0
