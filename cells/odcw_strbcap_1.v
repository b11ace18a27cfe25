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
  wire strobe_rd = RDEN & !PGMEN;           // STROBE width and STROBE->Q, when "RDEN&!PGMEN"
  wire strobe_pgm = !RDEN & PGMEN;          // STROBE width and STROBE->Q, when "!RDEN&PGMEN"
  wire rden_open = STROBE & !PGMEN;         // RDEN->Q, when "STROBE&!PGMEN"
  wire pgmen_open = STROBE & !RDEN;         // PGMEN->Q, when "STROBE&!RDEN"
  wire d_rd = STROBE & RDEN & !PGMEN;       // D->Q, when "STROBE&RDEN&!PGMEN"
  wire d_pgm = STROBE & !RDEN & PGMEN;      // D->Q, when "STROBE&!RDEN&PGMEN"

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
  endspecify
endmodule
`endcelldefine
