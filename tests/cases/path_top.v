// Timed path of odcw_dfsr_1 and odcw_plat_1
module path_top (clk, clkp, d, sb, rb, q, qp);
  input clk, clkp, d, sb, rb;
  output q, qp;
  wire q1, q2, q1_n, q2_n, q_n;

  // Tie the unused SET_B and RESET_B pins to constant 1. OpenSTA then drops their arcs, and the
  // ngspice deck ties them to VPWR.
  odcw_dfsr_1 ff1 (.CLK(clk), .D(d), .RESET_B(1'b1), .SET_B(1'b1), .Q(q1), .Q_N(q1_n));
  odcw_dfsr_1 ff2 (.CLK(clk), .D(q1), .RESET_B(1'b1), .SET_B(sb), .Q(q2), .Q_N(q2_n));
  odcw_dfsr_1 ff3 (.CLK(clk), .D(q2), .RESET_B(rb), .SET_B(1'b1), .Q(q), .Q_N(q_n));

  // Clock the pulse latch from its own port, so that the testbench can pulse it while q is steady.
  odcw_plat_1 pl1 (.CLK(clkp), .D(q), .Q(qp));
endmodule
