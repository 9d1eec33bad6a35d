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
