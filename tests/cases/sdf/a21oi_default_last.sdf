// Self-written test SDF for the read-back of conditioned states of designs/sdf_a21oi.v.
// Its values are the hand lookups of tests/cases/liberty/sdf_a21oi.lib at 0.2 ns
// and 0.01 pF (tests/test_sdf.py). The B1 to Y entry without COND comes after the
// COND entries of that pair, in the order OpenSTA 3.1 write_sdf gives it.
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sdf_a21oi")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sdf_a21oi")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a1 u_a21oi/A1 (0.000000::0.000000))
    (INTERCONNECT a2 u_a21oi/A2 (0.000000::0.000000))
    (INTERCONNECT b1 u_a21oi/B1 (0.000000::0.000000))
    (INTERCONNECT u_a21oi/Y y (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_1")
  (INSTANCE u_a21oi)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.355000::0.355000) (0.146667::0.146667))
    (IOPATH A2 Y (0.365000::0.365000) (0.156667::0.156667))
    (COND A1 == 1'b1 && A2 == 1'b0
     (IOPATH B1 Y (0.345000::0.345000) (0.116667::0.116667)))
    (COND A1 == 1'b0 && A2 == 1'b1
     (IOPATH B1 Y (0.295000::0.295000) (0.111667::0.111667)))
    (COND A1 == 1'b0 && A2 == 1'b0
     (IOPATH B1 Y (0.245000::0.245000) (0.106667::0.106667)))
    (IOPATH B1 Y (0.345000::0.345000) (0.116667::0.116667))
   )
  )
 )
)
