(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (DATE "Sun Dec 20 04:28:06 2026")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk u1/CLK (0.0000::0.0000))
    (INTERCONNECT clk u2/CLK (0.0000::0.0000))
    (INTERCONNECT d u1/D (0.0000::0.0000))
    (INTERCONNECT rb u1/RESET_B (0.0000::0.0000))
    (INTERCONNECT rb u2/RESET_B (0.0000::0.0000))
    (INTERCONNECT sb u1/SET_B (0.0000::0.0000))
    (INTERCONNECT sb u2/SET_B (0.0000::0.0000))
    (INTERCONNECT u1/Q u2/D (0.0000::0.0000))
    (INTERCONNECT u2/Q q (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "odcw_dfsr_1")
  (INSTANCE u1)
  (TIMINGCHECK
    (REMOVAL (COND set_d0 (posedge SET_B)) (COND set_d0 (posedge CLK)) (0.0485::0.0485))
    (RECOVERY (COND set_d0 (posedge SET_B)) (COND set_d0 (posedge CLK)) (-0.0479::-0.0479))
    (REMOVAL (COND rst_d1 (posedge RESET_B)) (COND rst_d1 (posedge CLK)) (0.1018::0.1018))
    (RECOVERY (COND rst_d1 (posedge RESET_B)) (COND rst_d1 (posedge CLK)) (-0.1014::-0.1014))
    (WIDTH (posedge CLK) (0.2165::0.2165))
    (WIDTH (negedge CLK) (0.6667::0.6667))
    (WIDTH (negedge RESET_B) (0.5391::0.5391))
    (WIDTH (negedge SET_B) (0.5000::0.5000))
  )
 )
 (CELL
  (CELLTYPE "odcw_dfsr_1")
  (INSTANCE u2)
  (TIMINGCHECK
    (REMOVAL (COND set_d0 (posedge SET_B)) (COND set_d0 (posedge CLK)) (0.0485::0.0485))
    (RECOVERY (COND set_d0 (posedge SET_B)) (COND set_d0 (posedge CLK)) (-0.0479::-0.0479))
    (REMOVAL (COND rst_d1 (posedge RESET_B)) (COND rst_d1 (posedge CLK)) (0.1018::0.1018))
    (RECOVERY (COND rst_d1 (posedge RESET_B)) (COND rst_d1 (posedge CLK)) (-0.1014::-0.1014))
    (WIDTH (posedge CLK) (0.2165::0.2165))
    (WIDTH (negedge CLK) (0.6667::0.6667))
    (WIDTH (negedge RESET_B) (0.5391::0.5391))
    (WIDTH (negedge SET_B) (0.5000::0.5000))
  )
 )
)
