// SDF 3.0 forms for the reader tests; the values are made up
(DELAYFILE
 (SDFVERSION "OVI 3.0")
 (DESIGN "forms")
 (DATE "written for the reader tests")
 (VENDOR "odcw")
 (PROGRAM "odcw reader tests")
 (VERSION "1")
 (DIVIDER /)
 (VOLTAGE 1.95:1.80:1.60)
 (PROCESS "typical")
 (TEMPERATURE -40:25:100)
 (TIMESCALE 1.0 ns)
 (CELL
  (CELLTYPE "strobe_incident_arc")
  (INSTANCE top/mem\[3\]/u_fuse)
  (DELAY
   (INCREMENT
    (IOPATH (posedge STROBE) Q (1.5e-3) (2:3:4) (::5) (1) (2) (3))
    (COND "read" RDEN & !PGMEN (IOPATH STROBE Q (0.1::0.2)))
    (CONDELSE (IOPATH STROBE Q ((1) (2)) ((1) (2) (3))))
    (PORT D (0.01))
    (DEVICE Q (1) (2))
    (DEVICE (3))
   )
  )
  (TIMINGCHECK
    (WIDTH (COND "check_read_start" RDEN && !PGMEN (posedge STROBE)) (142.4570::11000.0000))
    (WIDTH (COND "check_pgm_start" ! RDEN  &&
                 PGMEN (posedge STROBE)) (142.4570::11000.0000))
    (SETUPHOLD (posedge D[3]) (negedge STROBE) (0.5) (-0.25) (SCOND RDEN == 1'b1) (CCOND 'b1 != PGMEN))
    (SETUP D\[2\] (COND (RDEN | PGMEN) ^ ~D (posedge STROBE)) (1.0:1.5:2.0))
    (HOLD (01 D[1]) (10 STROBE) ())
    (RECOVERY (posedge RDEN) (z1 STROBE) (11000))
    (REMOVAL (negedge PGMEN) (0z STROBE) (-1.2e+2))
    (RECREM RDEN STROBE (1) (2))
    (SKEW STROBE Q (3))
    (PERIOD (posedge STROBE) (20000))
    (NOCHANGE (negedge STROBE) (COND RDEN === 1 D) (1) (2))
    (width (NEGEDGE /* low pulse */ STROBE) (0.2 /* min */ ::0.3))
  )
 )
 (CELL
  (CELLTYPE "odcw_dfsr_1")
  (INSTANCE \\weird\.name)
  (TIMINGCHECK
    (WIDTH (negedge CLK) (0.2165))
  )
 )
 (CELL
  (CELLTYPE "odcw_dfsr_1")
  (INSTANCE *)
  (TIMINGCHECK
    (PERIOD CLK (1.0))
  )
 )
 (CELL
  (CELLTYPE "forms")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a/b/u1/Q c\.d/u2/D (0.1::0.2) (0.1::0.2))
    (INTERCONNECT flat\/u3/Q c\.d/u2/D (0.1))
   )
  )
 )
)
