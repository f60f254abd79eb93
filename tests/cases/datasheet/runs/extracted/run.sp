* run at tt
.include cells.spice
.subckt hailin VDD VSS INP INN OUTP OUTN VOCM
X1 VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB hailin_fc
.ends hailin
