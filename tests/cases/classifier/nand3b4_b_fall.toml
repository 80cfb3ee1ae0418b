# -----------------------------------------------------------------------------
# nand3b4_b_fall.toml
# nand3b_4 with A_N = 0 and C = 1 while B falls
# -----------------------------------------------------------------------------
# The B pfets charge Y and the stacked nfets only charge an inner node, so no device of the stage carries crowbar.
name           = "nand3b4_b_fall"
kind           = "sequence"
edge_s         = 0.1e-9
step_s         = 1e-12
settle_s       = 0
phase_sim_s    = 5e-9
default_load_f = 100e-15

[[phase]]
name       = "before"
duration_s = 5e-9
levels     = { A_N = 0, B = 1, C = 1 }

[[phase]]
name       = "after"
duration_s = 5e-9
levels     = { A_N = 0, B = 0, C = 1 }
