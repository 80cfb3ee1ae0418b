# -----------------------------------------------------------------------------
# sequence_bad_follow.toml
# Sequence phase following a net that is not an output
# -----------------------------------------------------------------------------
name           = "sequence_bad_follow"
kind           = "sequence"
edge_s         = 0.1e-9
step_s         = 10e-12
settle_s       = 0
phase_sim_s    = 10e-9
default_load_f = 0

[[phase]]
name       = "start"
duration_s = 1
levels     = { A = 0 }

[[phase]]
name       = "bias"
duration_s = 1
levels     = { A = "Z" }
