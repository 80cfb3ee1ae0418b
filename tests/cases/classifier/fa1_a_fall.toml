# -----------------------------------------------------------------------------
# fa1_a_fall.toml
# fa_1 with B = 1 and CIN = 0 while A falls
# -----------------------------------------------------------------------------
# COUT falls and SUM rises together. Each output inverter drives its own load
# alone, so its devices must be booked to drive, not HCI.
name           = "fa1_a_fall"
kind           = "sequence"
edge_s         = 0.1e-9
step_s         = 1e-12
settle_s       = 0
phase_sim_s    = 5e-9
default_load_f = 50e-15

[[phase]]
name       = "before"
duration_s = 5e-9
levels     = { A = 1, B = 1, CIN = 0 }

[[phase]]
name       = "after"
duration_s = 5e-9
levels     = { A = 0, B = 1, CIN = 0 }
