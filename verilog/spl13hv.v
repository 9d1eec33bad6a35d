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

`celldefine
module FA_X1 (A, B, CI, S, CO);
  input  A;
  input  B;
  input  CI;
  output S;
  output CO;

  assign S = (A ^ B) ^ CI;
  assign CO = ((A & B) | (A & CI)) | (B & CI);

  specify
    if (~B & ~CI) (A => S) = (0.709, 0.858);
    if (~B & CI) (A => S) = (0.839, 0.629);
    if (B & ~CI) (A => S) = (0.845, 0.784);
    if (B & CI) (A => S) = (0.758, 0.778);
    if (~A & ~CI) (B => S) = (0.753, 0.805);
    if (~A & CI) (B => S) = (0.779, 0.689);
    if (A & ~CI) (B => S) = (0.877, 0.844);
    if (A & CI) (B => S) = (0.820, 0.777);
    if (~A & ~B) (CI => S) = (0.338, 0.497);
    if (~A & B) (CI => S) = (0.529, 0.452);
    if (A & ~B) (CI => S) = (0.529, 0.452);
    if (A & B) (CI => S) = (0.338, 0.497);
    if (~B & CI) (A => CO) = (0.397, 0.955);
    if (B & ~CI) (A => CO) = (0.818, 0.435);
    if (~A & CI) (B => CO) = (0.694, 0.895);
    if (A & ~CI) (B => CO) = (0.879, 0.833);
    if (~A & B) (CI => CO) = (0.422, 0.442);
    if (A & ~B) (CI => CO) = (0.422, 0.442);
  endspecify
endmodule
`endcelldefine

`celldefine
module CMOS_XOR2_X1 (A, B, Y);
  input  A;
  input  B;
  output Y;

  assign Y = A ^ B;

  specify
    if (~B) (A => Y) = (0.342, 0.280);
    if (B) (A => Y) = (0.247, 0.152);
    if (~A) (B => Y) = (0.349, 0.283);
    if (A) (B => Y) = (0.288, 0.144);
  endspecify
endmodule
`endcelldefine

`celldefine
module CMOS_FA_X1 (A, B, CI, S, CO);
  input  A;
  input  B;
  input  CI;
  output S;
  output CO;

  assign S = (A ^ B) ^ CI;
  assign CO = ((A & B) | (A & CI)) | (B & CI);

  specify
    if (~B & ~CI) (A => S) = (0.382, 0.554);
    if (~B & CI) (A => S) = (0.654, 0.537);
    if (B & ~CI) (A => S) = (0.634, 0.508);
    if (B & CI) (A => S) = (0.423, 0.446);
    if (~A & ~CI) (B => S) = (0.367, 0.547);
    if (~A & CI) (B => S) = (0.685, 0.560);
    if (A & ~CI) (B => S) = (0.626, 0.533);
    if (A & CI) (B => S) = (0.435, 0.419);
    if (~A & ~B) (CI => S) = (0.352, 0.526);
    if (~A & B) (CI => S) = (0.655, 0.576);
    if (A & ~B) (CI => S) = (0.643, 0.550);
    if (A & B) (CI => S) = (0.421, 0.373);
    if (~B & CI) (A => CO) = (0.379, 0.450);
    if (B & ~CI) (A => CO) = (0.370, 0.429);
    if (~A & CI) (B => CO) = (0.380, 0.480);
    if (A & ~CI) (B => CO) = (0.394, 0.412);
    if (~A & B) (CI => CO) = (0.389, 0.450);
    if (A & ~B) (CI => CO) = (0.391, 0.428);
  endspecify
endmodule
`endcelldefine
