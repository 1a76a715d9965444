module sg13g2_buf_2(A, X);
  input A;
  output X;
endmodule

module sg13g2_dfrbp_1(CLK, D, Q, Q_N, RESET_B);
  input CLK;
  input D;
  output Q;
  output Q_N;
  input RESET_B;
endmodule

module sg13g2_inv_1(A, Y, EN);
  input A;
  input EN;
  output Y;
endmodule
