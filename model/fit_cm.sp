* ============================================================================
* fit_cm.sp
* Output common mode against VOCM at AC
* ============================================================================
.param vicm = 0.2
.param lp   = 0
.param vdd  = 1.8

* ---------------------------------------------------------------------------
* Supply, sources and load
* ---------------------------------------------------------------------------
VDD  VDD 0 {vdd}
VSS  VSS 0 0
VSP  SP  0 {vicm}
VSN  SN  0 {vicm}
RSP  SP  INP  1k
RSN  SN  INN  1k
VOC  OC  0 dc 0.8 ac 1
ROC  OC  VOCM 1k
CLP  OUTP 0 2p
CLN  OUTN 0 2p

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------
Xbias VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_bias
Xfb   INP INN VIP VIN OUTP OUTN VSS hailin_fb
Xfc   VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB hailin_fc
Xcs   VDD VSS O1P O1N OUTP OUTN VBP PD hailin_cs
Xcmfb VDD VSS OUTP OUTN VOCM VCMFB VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_cmfb
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN)
ac dec 20 10 1g
let vcm = (v(OUTP) + v(OUTN)) / 2
wrdata cm.dat vcm
.endc
.end
