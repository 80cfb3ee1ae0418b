# -----------------------------------------------------------------------------
# a21oi1_b1_rise.toml
# a21oi_1 with A1 = A2 = 0 while B1 rises
# -----------------------------------------------------------------------------
# X2 discharges Y alone while the pfets only top up an inner node, so no device of the stage carries crowbar.
name           = "a21oi1_b1_rise"
kind           = "sequence"
edge_s         = 0.1e-9
step_s         = 1e-12
settle_s       = 0
phase_sim_s    = 5e-9
default_load_f = 100e-15

[[phase]]
name       = "before"
duration_s = 5e-9
levels     = { A1 = 0, A2 = 0, B1 = 0 }

[[phase]]
name       = "after"
duration_s = 5e-9
levels     = { A1 = 0, A2 = 0, B1 = 1 }
