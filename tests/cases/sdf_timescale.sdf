(DELAYFILE
 (SDFVERSION "3.0")
 (DIVIDER /)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "odcw_dfsr_1")
  (INSTANCE u1)
  (TIMINGCHECK
    (WIDTH (posedge CLK) (1500:216.5:11000))
  )
 )
)
