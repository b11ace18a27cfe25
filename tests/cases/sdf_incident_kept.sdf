(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "strobe_top")
 (VENDOR "odcondwidth")
 (PROGRAM "tests/cases: the incident merge, written for odcw audit-sdf")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "strobe_incident_arc")
  (INSTANCE u_arc)
  (TIMINGCHECK
    (WIDTH (COND check_read_start (posedge STROBE)) (142.4570::142.4570))
    (WIDTH (COND check_pgm_start (posedge STROBE)) (11000.0000::11000.0000))
  )
 )
)
