# -----------------------------------------------------------------------------
# mux2i1_s_fall.toml
# mux2i_1 with A0 = 0 and A1 = 1 while S falls
# -----------------------------------------------------------------------------
# Y rises through the A0 branch while an nfet only drains an inner node, so no device of the stage carries crowbar.
name           = "mux2i1_s_fall"
kind           = "sequence"
edge_s         = 0.1e-9
step_s         = 1e-12
settle_s       = 0
phase_sim_s    = 5e-9
default_load_f = 100e-15

[[phase]]
name       = "before"
duration_s = 5e-9
levels     = { A0 = 0, A1 = 1, S = 1 }

[[phase]]
name       = "after"
duration_s = 5e-9
levels     = { A0 = 0, A1 = 1, S = 0 }
