module floor (A, Y);
  input A;
  output Y;

  INV_RA_X1 x1 (.A(A), .Y(Y));
endmodule
