# -----------------------------------------------------------------------------
# sequence_unknown_pin.toml
# Sequence phase driving a pin the cell lacks
# -----------------------------------------------------------------------------
name           = "sequence_unknown_pin"
kind           = "sequence"
edge_s         = 0.1e-9
step_s         = 10e-12
settle_s       = 0
phase_sim_s    = 10e-9
default_load_f = 0

[[phase]]
name       = "hold"
duration_s = 1
levels     = { A = 0, B = 1 }
