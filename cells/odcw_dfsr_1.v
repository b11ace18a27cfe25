// odcw_dfsr_1: positive-edge D flip-flop with active-low asynchronous set and reset.
// Verilog model of cells/odcw_dfsr_1.spice (own netlist). Both SET_B and RESET_B low: Q = 0, Q_N = 0
// (Liberty: clear_preset_var1 L, clear_preset_var2 L); the pin released first decides the state.
// The specify block names each timing check's condition by a wire equal to its Liberty `when`;
// the wire's name is the group's `sdf_cond`, so an SDF COND names the same wire. A recovery or
// removal check carries it on both events, as the SDF of odcw sdf and OpenSTA does.
`timescale 1ns / 1ps
`celldefine
module odcw_dfsr_1 (CLK, D, RESET_B, SET_B, Q, Q_N);
  input CLK, D, RESET_B, SET_B;
  output Q, Q_N;
  reg iq;
  reg notifier;

  // named conditions: sdf_cond of the Liberty groups
  wire sr_idle = SET_B & RESET_B;   // CLK min_pulse_width, D setup and hold, when "SET_B&RESET_B"
  wire rst_d1 = SET_B & D;          // RESET_B recovery/removal, when "SET_B&D"
  wire set_d0 = RESET_B & !D;       // SET_B recovery/removal, when "RESET_B&!D"

  always @(posedge CLK)
    if (RESET_B && SET_B) iq <= D;
  always @(RESET_B or SET_B)
    if (!RESET_B) iq = 1'b0;
    else if (!SET_B) iq = 1'b1;

  assign Q = (!RESET_B && !SET_B) ? 1'b0 : iq;
  assign Q_N = (!RESET_B && !SET_B) ? 1'b0 : !iq;

  specify
    // One delay or limit inside every corner's table range; an SDF annotates the real ones.
    (CLK => Q) = (0.5, 0.5);
    (CLK => Q_N) = (0.7, 0.5);
    (SET_B => Q) = (0.8, 0.8);
    (SET_B => Q_N) = (0.4, 0.4);
    (RESET_B => Q) = (1.0, 1.0);
    (RESET_B => Q_N) = (1.2, 1.2);
    $width(posedge CLK &&& sr_idle, 0, 0, notifier);
    $width(negedge CLK &&& sr_idle, 0, 0, notifier);
    $width(negedge SET_B, 0, 0, notifier);
    $width(negedge RESET_B, 0, 0, notifier);
    $recovery(posedge RESET_B &&& rst_d1, posedge CLK &&& rst_d1, 0, notifier);
    $removal(posedge RESET_B &&& rst_d1, posedge CLK &&& rst_d1, 0, notifier);
    $recovery(posedge SET_B &&& set_d0, posedge CLK &&& set_d0, 0, notifier);
    $removal(posedge SET_B &&& set_d0, posedge CLK &&& set_d0, 0, notifier);
    $setup(D &&& sr_idle, posedge CLK &&& sr_idle, 0.1, notifier);
    $hold(posedge CLK &&& sr_idle, D &&& sr_idle, 0.05, notifier);
  endspecify
endmodule
`endcelldefine
