# -----------------------------------------------------------------------------
# s0v1.toml
# S0V1 sequence of the Inverter stress study
# -----------------------------------------------------------------------------
# Low input, self-biased inversion point, high input, as in the Inverter stress
# study, section II (cases A, B and C). Each phase is simulated for phase_sim_s
# and booked for its duration_s.
name           = "s0v1"
kind           = "sequence"
edge_s         = 0.1e-9
step_s         = 10e-12
settle_s       = 0
phase_sim_s    = 100e-9
default_load_f = 0

[[phase]]
name       = "low"
duration_s = 300
levels     = { A = 0 }

[[phase]]
name       = "inversion"
duration_s = 30
levels     = { A = "Y" }

[[phase]]
name       = "high"
duration_s = 300
levels     = { A = 1 }
