// odcw_strbcap_1: strobe-capture latch with a read and a program write path.
// Verilog model of cells/odcw_strbcap_1.spice (own netlist). The latch is open while
// STROBE & (RDEN | PGMEN); RDEN and PGMEN both high is not a legal input.
// The specify block names each timing check's and each delay's condition by a wire equal to its
// Liberty `when`; the wire's name is the group's `sdf_cond`, so an SDF COND names the same wire.
`timescale 1ns / 1ps
`celldefine
module odcw_strbcap_1 (STROBE, D, RDEN, PGMEN, Q, Q_N);
  input STROBE, D, RDEN, PGMEN;
  output Q, Q_N;
  reg iq;
  reg notifier;

  // named conditions: sdf_cond of the Liberty groups
  wire strobe_rd = RDEN & !PGMEN;           // STROBE width, STROBE->Q and D against STROBE, when "RDEN&!PGMEN"
  wire strobe_pgm = !RDEN & PGMEN;          // STROBE width, STROBE->Q and D against STROBE, when "!RDEN&PGMEN"
  wire rden_open = STROBE & !PGMEN;         // RDEN width, RDEN->Q and D against RDEN, when "STROBE&!PGMEN"
  wire pgmen_open = STROBE & !RDEN;         // PGMEN width, PGMEN->Q and D against PGMEN, when "STROBE&!RDEN"
  wire d_rd = STROBE & RDEN & !PGMEN;       // D->Q, when "STROBE&RDEN&!PGMEN"
  wire d_pgm = STROBE & !RDEN & PGMEN;      // D->Q, when "STROBE&!RDEN&PGMEN"
  wire pgmen_low = !PGMEN;                  // RDEN against STROBE, when "!PGMEN"
  wire rden_low = !RDEN;                    // PGMEN against STROBE, when "!RDEN"

  always @(STROBE or RDEN or PGMEN or D)
    if (STROBE && (RDEN || PGMEN)) iq = D;

  assign Q = iq;
  assign Q_N = !iq;

  specify
    // A program-path delay moves about five times from cold_high_supply to hot_low_supply, so no
    // one value lies in every corner's table; those paths carry min:typ:max, each inside the table
    // range of cold_high_supply, tt_025C_1v80 and hot_low_supply. An SDF annotates the real ones.
    if (strobe_rd) (STROBE => Q) = (0.5, 0.5);
    if (strobe_rd) (STROBE => Q_N) = (0.6, 0.5);
    if (strobe_pgm) (STROBE => Q) = (3.0:4.0:6.0, 3.0:5.0:9.0);
    if (strobe_pgm) (STROBE => Q_N) = (3.0:5.0:10.0, 2.0:3.5:6.0);
    if (rden_open) (RDEN => Q) = (0.5, 0.5);
    if (rden_open) (RDEN => Q_N) = (0.6, 0.5);
    if (pgmen_open) (PGMEN => Q) = (3.0:4.0:6.0, 3.0:5.0:9.0);
    if (pgmen_open) (PGMEN => Q_N) = (3.0:5.0:10.0, 2.0:3.5:6.0);
    if (d_rd) (D => Q) = (0.5, 0.5);
    if (d_rd) (D => Q_N) = (0.6, 0.5);
    if (d_pgm) (D => Q) = (3.0:4.0:6.0, 3.0:5.0:9.0);
    if (d_pgm) (D => Q_N) = (3.0:6.0:11.0, 2.0:3.5:6.0);
    $width(posedge STROBE &&& strobe_rd, 0, 0, notifier);
    $width(negedge STROBE &&& strobe_rd, 0, 0, notifier);
    $width(posedge STROBE &&& strobe_pgm, 0, 0, notifier);
    $width(negedge STROBE &&& strobe_pgm, 0, 0, notifier);
    $width(posedge RDEN &&& rden_open, 0, 0, notifier);
    $width(negedge RDEN &&& rden_open, 0, 0, notifier);
    $width(posedge PGMEN &&& pgmen_open, 0, 0, notifier);
    $width(negedge PGMEN &&& pgmen_open, 0, 0, notifier);

    // D against each closing edge, and each mode pin against STROBE; a limit that no one value
    // keeps inside every corner's table is min:typ:max (cold_high_supply, tt_025C_1v80, hot_low_supply)
    $setuphold(negedge STROBE &&& strobe_rd, posedge D &&& strobe_rd, -0.186, 0.217, notifier);
    $setuphold(negedge STROBE &&& strobe_rd, negedge D &&& strobe_rd, 0.284, -0.052, notifier);
    $setuphold(negedge STROBE &&& strobe_pgm, posedge D &&& strobe_pgm, 1.182:1.995:3.586, -1.181:-1.994:-3.584, notifier);
    $setuphold(negedge STROBE &&& strobe_pgm, negedge D &&& strobe_pgm, 2.075:3.798:7.191, -2.067:-3.797:-7.19, notifier);
    $setuphold(negedge RDEN &&& rden_open, posedge D &&& rden_open, -0.204, 0.236, notifier);
    $setuphold(negedge RDEN &&& rden_open, negedge D &&& rden_open, 0.251, -0.031, notifier);
    $setuphold(negedge PGMEN &&& pgmen_open, posedge D &&& pgmen_open, 1.171:1.979:3.564, -1.17:-1.978:-3.562, notifier);
    $setuphold(negedge PGMEN &&& pgmen_open, negedge D &&& pgmen_open, 2.066:3.78:7.164, -2.055:-3.779:-7.163, notifier);
    $hold(posedge STROBE &&& pgmen_low, negedge RDEN &&& pgmen_low, 0.138:0.259:0.461, notifier);
    $setup(posedge RDEN &&& pgmen_low, negedge STROBE &&& pgmen_low, 0.14:0.283:0.501, notifier);
    $hold(posedge STROBE &&& rden_low, negedge PGMEN &&& rden_low, 1.829:3.356:6.406, notifier);
    $setup(posedge PGMEN &&& rden_low, negedge STROBE &&& rden_low, 1.84:3.376:6.439, notifier);
  endspecify
endmodule
`endcelldefine
