// Runt enable top level
module runt_enable_top (strobe, d, rden, pgmen, q, q_n);
  input strobe, d, rden, pgmen;
  output q, q_n;

  odcw_strbcap_1 u_cap (.STROBE(strobe), .D(d), .RDEN(rden), .PGMEN(pgmen), .Q(q), .Q_N(q_n));
endmodule
