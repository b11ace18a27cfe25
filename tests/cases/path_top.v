// Timed path of odcw_dfsr_1, odcw_plat_1 and odcw_strbcap_1
module path_top (clk, clkp, d, sb, rb, q, qp, strobe, ds, qs, qsp);
  input clk, clkp, d, sb, rb, strobe, ds;
  output q, qp, qs, qsp;
  wire q1, q2, q1_n, q2_n, q_n, sq1, sq2, sq1_n, sq2_n, qs_n, qsp_n;

  // Tie the unused SET_B and RESET_B pins to constant 1. OpenSTA then drops their arcs, and the
  // ngspice deck ties them to VPWR.
  odcw_dfsr_1 ff1 (.CLK(clk), .D(d), .RESET_B(1'b1), .SET_B(1'b1), .Q(q1), .Q_N(q1_n));
  odcw_dfsr_1 ff2 (.CLK(clk), .D(q1), .RESET_B(1'b1), .SET_B(sb), .Q(q2), .Q_N(q2_n));
  odcw_dfsr_1 ff3 (.CLK(clk), .D(q2), .RESET_B(rb), .SET_B(1'b1), .Q(q), .Q_N(q_n));

  // Clock the pulse latch from its own port, so that the testbench can pulse it while q is steady.
  odcw_plat_1 pl1 (.CLK(clkp), .D(q), .Q(qp));

  // Capture ds in read mode (sr) and in program mode (sp). tr and tp are held open in read mode,
  // so their D->Q delay depends on the transition at Q of sr and sp.
  odcw_strbcap_1 sr (.STROBE(strobe), .D(ds), .RDEN(1'b1), .PGMEN(1'b0), .Q(sq1), .Q_N(sq1_n));
  odcw_strbcap_1 tr (.STROBE(1'b1), .D(sq1), .RDEN(1'b1), .PGMEN(1'b0), .Q(qs), .Q_N(qs_n));
  odcw_strbcap_1 sp (.STROBE(strobe), .D(ds), .RDEN(1'b0), .PGMEN(1'b1), .Q(sq2), .Q_N(sq2_n));
  odcw_strbcap_1 tp (.STROBE(1'b1), .D(sq2), .RDEN(1'b1), .PGMEN(1'b0), .Q(qsp), .Q_N(qsp_n));
endmodule
