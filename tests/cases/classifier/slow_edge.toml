# -----------------------------------------------------------------------------
# slow_edge.toml
# Slow input edges into a small load
# -----------------------------------------------------------------------------
# Both networks conduct during the slow ramp, so HCI must be booked.
name           = "slow_edge"
kind           = "sequence"
edge_s         = 1e-9
step_s         = 1e-12
settle_s       = 0
phase_sim_s    = 5e-9
default_load_f = 10e-15

[[phase]]
name       = "low"
duration_s = 5e-9
levels     = { A = 0 }

[[phase]]
name       = "rise"
duration_s = 5e-9
levels     = { A = 1 }

[[phase]]
name       = "fall"
duration_s = 5e-9
levels     = { A = 0 }
