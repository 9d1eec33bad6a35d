// -----------------------------------------------------------------------------
// spl13hv.v    Cell models of spl13hv, from spl/verilog.py
// -----------------------------------------------------------------------------
// Specify delays are those of spl13hv_typ_3p30V_25C at 0.2 ns input slew
// and 21 fF load.

`timescale 1ns / 1ps

`celldefine
module TAP;
endmodule
`endcelldefine

`celldefine
module FILL1;
endmodule
`endcelldefine

`celldefine
module INV_RA_X1 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.343, 0.393);
  endspecify
endmodule
`endcelldefine

`celldefine
module XOR2_X1 (A, B, Y);
  input  A;
  input  B;
  output Y;

  assign Y = A ^ B;

  specify
    if (~B) (A => Y) = (0.342, 0.440);
    if (B) (A => Y) = (0.407, 0.419);
    if (~A) (B => Y) = (0.395, 0.432);
    if (A) (B => Y) = (0.477, 0.465);
  endspecify
endmodule
`endcelldefine
