# -----------------------------------------------------------------------------
# overshoot.toml
# Fast input edges into a light load
# -----------------------------------------------------------------------------
# The Miller bump lifts Y above VPWR, and must not add OFF-state stress.
name           = "overshoot"
kind           = "sequence"
edge_s         = 0.1e-9
step_s         = 1e-12
settle_s       = 0
phase_sim_s    = 5e-9
default_load_f = 2e-15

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
