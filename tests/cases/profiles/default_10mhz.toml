# -----------------------------------------------------------------------------
# default_10mhz.toml
# Default profile with every input at 10 MHz
# -----------------------------------------------------------------------------
name            = "default_10mhz"
kind            = "activity"
lifetime_years  = 10
edge_s          = 0.1e-9     # full-swing input ramp
step_s          = 2e-12      # sample step of the stress transient
settle_s        = 2e-9       # excluded from the booked window
seed            = 1
window_events   = 32         # window = 32 toggles of the fastest input
min_dwell_edges = 5          # no input dwells shorter than five edges

# A load of four inv_1 inputs (about 2.3 fF each) plus local wire is assumed,
# because the cell's use in a design is unknown here.
default_load_f  = 10e-15

[default]
probability     = 0.5
toggle_rate_hz  = 10e6
