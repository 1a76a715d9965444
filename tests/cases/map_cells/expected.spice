.subckt top clk rst_n in out1 out0 vddl vss
X0 n1 n2 clk in rst_n vddl vss sg13g2_dfrbp_1
X1 out1 n1 vddl vss sg13g2_buf_2
X2 out0 n2 vddl vss sg13g2_buf_2
.ends
