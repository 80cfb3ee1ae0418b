// Hand-written test SDF for the SDF reader: every value in it is made up.
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "forms")
 (TIMESCALE 100 ps)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE single)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.5) (0.25))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE top/triple)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1::0.3) (0.2:0.25:0.35))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a21oi_1")
  (INSTANCE conditioned)
  (DELAY
   (ABSOLUTE
    (IOPATH B1 Y (1.0::1.0) (0.5::0.5))
    (COND !A1&!A2 (IOPATH B1 Y (0.7::0.7) ()))
    (IOPATH A1 Y (1.2) (0.6))
    (IOPATH A1 Y (1.3) (0.6))
   )
  )
 )
)
