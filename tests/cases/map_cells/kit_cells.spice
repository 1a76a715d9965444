* made-up cell definitions in the port order of the kit netlist
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
