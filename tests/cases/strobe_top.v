// STROBE incident top level
module strobe_top (strobe, rden, pgmen, d, clk, ff_d, rb, sb, q_pin, q_arc, q_setup, q_cap, ff_q);
  input strobe, rden, pgmen, d;
  input clk, ff_d, rb, sb;
  output q_pin, q_arc, q_setup, q_cap, ff_q;
  wire q_cap_n, ff_q_n;

  strobe_incident_pin u_pin (.STROBE(strobe), .RDEN(rden), .PGMEN(pgmen), .D(d), .Q(q_pin));
  strobe_incident_arc u_arc (.STROBE(strobe), .RDEN(rden), .PGMEN(pgmen), .D(d), .Q(q_arc));
  strobe_incident_setup u_setup (.STROBE(strobe), .RDEN(rden), .PGMEN(pgmen), .D(d), .Q(q_setup));

  odcw_strbcap_1 u_cap (.STROBE(strobe), .D(d), .RDEN(rden), .PGMEN(pgmen), .Q(q_cap), .Q_N(q_cap_n));

  odcw_dfsr_1 u_ff (.CLK(clk), .D(ff_d), .RESET_B(rb), .SET_B(sb), .Q(ff_q), .Q_N(ff_q_n));
endmodule
