// Flip-flop forms odcw_dfsr_1 cannot serve alone

// active-high reset
module dffsr_active_high_reset (clk, rst, d, q);
  input clk, rst, d;
  output reg q;

  always @(posedge clk or posedge rst)
    if (rst) q <= 1'b0;
    else q <= d;
endmodule

// active-high set
module dffsr_active_high_set (clk, set, d, q);
  input clk, set, d;
  output reg q;

  always @(posedge clk or posedge set)
    if (set) q <= 1'b1;
    else q <= d;
endmodule

// falling clock
module dffsr_falling_clock (clk, rst_n, d, q);
  input clk, rst_n, d;
  output reg q;

  always @(negedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else q <= d;
endmodule

// set and reset in one always block
module dffsr_both_behavioural (clk, rst_n, set_n, d, q);
  input clk, rst_n, set_n, d;
  output reg q;

  always @(posedge clk or negedge rst_n or negedge set_n)
    if (!rst_n) q <= 1'b0;
    else if (!set_n) q <= 1'b1;
    else q <= d;
endmodule

// Yosys drives q_n from Q_N of the $_DFFSR_PNN_ flop (read_verilog -icells). With SET_B and
// RESET_B both low the cell holds Q_N low (clear_preset_var2 L) while ~q is high, so the netlist
// differs from this module in that state.
module dffsr_both_inverted_output (clk, rst_n, set_n, d, q_n);
  input clk, rst_n, set_n, d;
  output q_n;
  wire q;

  \$_DFFSR_PNN_ u_both (.C(clk), .S(set_n), .R(rst_n), .D(d), .Q(q));
  assign q_n = ~q;
endmodule
