// Design of odcw's SDF lookup tests: one sdf_tables_cell
module sdf_tables_top (clk, en, reset_b);
  input clk, en, reset_b;

  sdf_tables_cell u1 (.CLK(clk), .EN(en), .RESET_B(reset_b));
endmodule
