* generated
.subckt hailin_fc VDD VSS
.ends
