// Hand-written test SDF for the SDF check, cut off inside the cell of u2.
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "inv_chain")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "inv_chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u1/A (0.001::0.001))
    (INTERCONNECT u1/Y u2/A (0.002::0.002))
    (INTERCONNECT u1/Y u3/A (0.003::0.003))
    (INTERCONNECT u2/Y y (0.000::0.000))
    (INTERCONNECT u3/Y z (0.000::0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.070::0.080) (0.040::0.045))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0