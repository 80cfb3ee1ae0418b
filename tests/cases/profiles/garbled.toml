# -----------------------------------------------------------------------------
# garbled.toml
# Activity profile that is not valid TOML
# -----------------------------------------------------------------------------
name            = "garbled"
kind            = "activity"
edge_s          = = 0.1e-9
step_s          = 2e-12

[default
probability     = 0.5
