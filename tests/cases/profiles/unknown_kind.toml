# -----------------------------------------------------------------------------
# unknown_kind.toml
# Profile of a kind other than activity or sequence
# -----------------------------------------------------------------------------
name            = "unknown_kind"
kind            = "burst"
edge_s          = 0.1e-9
step_s          = 2e-12
settle_s        = 2e-9
default_load_f  = 10e-15
