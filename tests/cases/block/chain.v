// Structural netlist of chain, written by spl/block.py from chain.spice

module chain (A, T, Y);
  input  A;
  output [1:0] T;
  output Y;

  wire   net1;

  INV_RA_X1 x1 (.A(A), .Y(T[0]));
  INV_RA_X1 x2 (.A(T[0]), .Y(T[1]));
  INV_RA_X1 x3 (.A(T[1]), .Y(net1));
  INV_RA_X1 x4 (.A(net1), .Y(Y));

endmodule
