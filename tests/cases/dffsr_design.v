// Flip-flops mapped onto odcw_dfsr_1 and odcw_plat_1

// The odcw library holds two flops: odcw_dfsr_1, a rising-edge flop with active-low SET_B and
// RESET_B, and odcw_plat_1, a pulse latch with no set or reset, which takes the plain flop.
// An active-high set or reset, or a falling clock, needs an inverter in front of the cell, and the
// library has none. Those forms are kept in dffsr_unserved.v, and test_yosys_map.py records what
// Yosys makes of them.
module dffsr_design (clk, rst_n, set_n, d, q_plain, q_reset, q_set, q_both);
  input clk, rst_n, set_n;
  input [3:0] d;
  output reg q_plain, q_reset, q_set;
  output q_both;

  // store d[0] without set or reset
  always @(posedge clk)
    q_plain <= d[0];

  // clear q_reset on rst_n
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q_reset <= 1'b0;
    else q_reset <= d[1];

  // preset q_set on set_n
  always @(posedge clk or negedge set_n)
    if (!set_n) q_set <= 1'b1;
    else q_set <= d[2];

  // Instantiate Yosys's own $_DFFSR_PNN_ (read_verilog -icells) for set and reset together.
  // Written as one always block, the set is gated by the reset and the gate is left in the
  // netlist. Reset wins in $_DFFSR_PNN_, as in the cell (clear_preset_var1 L).
  \$_DFFSR_PNN_ u_both (.C(clk), .S(set_n), .R(rst_n), .D(d[3]), .Q(q_both));
endmodule
