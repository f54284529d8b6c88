* three cells in the kit's form, devices left out
.subckt sg13g2_buf_1 A X VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
