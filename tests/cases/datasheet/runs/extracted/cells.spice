* generated
* hailin_fc, extracted by Magic
.subckt hailin_fc VDD VSS
.ends
