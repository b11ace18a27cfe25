// STROBE incident cells
`timescale 1ns / 1ps

`celldefine
module strobe_incident_pin (STROBE, RDEN, PGMEN, D, Q);
  input STROBE, RDEN, PGMEN, D;
  output Q;
  reg iq;
  reg notifier;

  // name the conditions after the Liberty sdf_cond
  wire check_read_start = RDEN & !PGMEN;
  wire check_pgm_start = !RDEN & PGMEN;

  // pass D while STROBE is high in either mode
  always @(STROBE or RDEN or PGMEN or D)
    if (STROBE && (RDEN || PGMEN)) iq = D;

  assign Q = iq;

  specify
    $width(posedge STROBE &&& check_read_start, 142.457, 0, notifier);
    $width(posedge STROBE &&& check_pgm_start, 11000, 0, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module strobe_incident_arc (STROBE, RDEN, PGMEN, D, Q);
  input STROBE, RDEN, PGMEN, D;
  output Q;
  reg iq;
  reg notifier;

  // name the conditions after the Liberty sdf_cond
  wire check_read_start = RDEN & !PGMEN;
  wire check_pgm_start = !RDEN & PGMEN;

  // pass D while STROBE is high in either mode
  always @(STROBE or RDEN or PGMEN or D)
    if (STROBE && (RDEN || PGMEN)) iq = D;

  assign Q = iq;

  specify
    $width(posedge STROBE &&& check_read_start, 142.457, 0, notifier);
    $width(posedge STROBE &&& check_pgm_start, 11000, 0, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module strobe_incident_setup (STROBE, RDEN, PGMEN, D, Q);
  input STROBE, RDEN, PGMEN, D;
  output Q;
  reg iq;
  reg notifier;

  // name the conditions after the Liberty sdf_cond
  wire check_read_start = RDEN & !PGMEN;
  wire check_pgm_start = !RDEN & PGMEN;

  // pass D while STROBE is high in either mode
  always @(STROBE or RDEN or PGMEN or D)
    if (STROBE && (RDEN || PGMEN)) iq = D;

  assign Q = iq;

  specify
    $width(posedge STROBE &&& check_read_start, 142.457, 0, notifier);
    $width(posedge STROBE &&& check_pgm_start, 11000, 0, notifier);
    $setup(D, negedge STROBE, 0.5, notifier);
  endspecify
endmodule
`endcelldefine
