# -----------------------------------------------------------------------------
# partial_1v98.toml
# DC and self-biased stress at 1.98 V
# -----------------------------------------------------------------------------
# Each phase lasts ten years at 1.98 V, eleven tenths of the corner supply. The
# shifts booked through the time mapping must equal the power law evaluated
# directly at 1.98 V, for every mechanism that the run books.
name           = "partial_1v98"
kind           = "sequence"
edge_s         = 0.1e-9
step_s         = 10e-12
settle_s       = 0
phase_sim_s    = 100e-9
supply_v       = 1.98
default_load_f = 0

[[phase]]
name       = "low"
duration_s = 315576000
levels     = { A = 0 }

[[phase]]
name       = "inversion"
duration_s = 315576000
levels     = { A = "Y" }

[[phase]]
name       = "high"
duration_s = 315576000
levels     = { A = 1 }
