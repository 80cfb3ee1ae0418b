# -----------------------------------------------------------------------------
# nand3b4_c_high.toml
# nand3b_4 with C held high while B toggles on slow edges
# -----------------------------------------------------------------------------
# With input corners on a 1 ps lattice this profile stopped ngspice with a time
# step too small at a falling B edge. It must classify. The bottom C nfets
# conduct at a VDS near zero throughout, so they are in PBTI.
name            = "nand3b4_c_high"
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

[pin.C]
probability     = 1.0
toggle_rate_hz  = 0
