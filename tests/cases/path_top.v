// Three-flop timed path of odcw_dfsr_1
module path_top (clk, d, sb, rb, q);
  input clk, d, sb, rb;
  output q;
  wire q1, q2, q1_n, q2_n, q_n;

  // Tie the unused SET_B and RESET_B pins to constant 1. OpenSTA then drops their arcs, and the
  // ngspice deck ties them to VPWR.
  odcw_dfsr_1 ff1 (.CLK(clk), .D(d), .RESET_B(1'b1), .SET_B(1'b1), .Q(q1), .Q_N(q1_n));
  odcw_dfsr_1 ff2 (.CLK(clk), .D(q1), .RESET_B(1'b1), .SET_B(sb), .Q(q2), .Q_N(q2_n));
  odcw_dfsr_1 ff3 (.CLK(clk), .D(q2), .RESET_B(rb), .SET_B(1'b1), .Q(q), .Q_N(q_n));
endmodule
