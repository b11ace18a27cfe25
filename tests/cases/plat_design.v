// Flip-flops mapped onto odcw_plat_1 and odcw_dfsr_1

// A plain rising-edge flop is meant to become the pulse latch odcw_plat_1, and a flop with
// active-low set and reset odcw_dfsr_1, which the pulse latch cannot serve.
module plat_design (clk, rst_n, set_n, d, q_plain, q_both);
  input clk, rst_n, set_n;
  input [1:0] d;
  output reg q_plain;
  output q_both;

  // store d[0] without set or reset
  always @(posedge clk)
    q_plain <= d[0];

  // Instantiate Yosys's own $_DFFSR_PNN_ (read_verilog -icells) for set and reset together, as in
  // dffsr_design.v, because one always block leaves a gate on the set.
  \$_DFFSR_PNN_ u_both (.C(clk), .S(set_n), .R(rst_n), .D(d[1]), .Q(q_both));
endmodule
