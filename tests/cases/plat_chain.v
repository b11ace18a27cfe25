// Two odcw_plat_1 back to back
module plat_chain (clk, d, q);
  input clk, d;
  output q;
  wire q1;

  // Connect plat1/Q to plat2/D with no logic between, so the hold check sees the bare CLK->Q.
  odcw_plat_1 plat1 (.CLK(clk), .D(d), .Q(q1));
  odcw_plat_1 plat2 (.CLK(clk), .D(q1), .Q(q));
endmodule
