// odcw_plat_1: pulse latch, a latch opened by an internal pulse after each CLK rise.
// Verilog model of cells/odcw_plat_1.spice (own netlist). Seen from its pins it is a positive-edge
// flip-flop: Q takes D at each CLK rise. Its hold is about the internal pulse, and its setup may be
// negative, because D may still arrive while the pulse holds the latch open.
`timescale 1ns / 1ps
`celldefine
module odcw_plat_1 (CLK, D, Q);
  input CLK, D;
  output Q;
  reg iq;
  reg notifier;

  always @(posedge CLK)
    iq <= D;

  assign Q = iq;

  specify
    // One delay or limit inside the range of the three corners' tables taken together; an SDF
    // annotates the real ones.
    (CLK => Q) = (0.5, 0.5);
    $width(posedge CLK, 0, 0, notifier);
    $width(negedge CLK, 0, 0, notifier);
    $setuphold(posedge CLK, D, -0.1, 0.5, notifier);
  endspecify
endmodule
`endcelldefine
