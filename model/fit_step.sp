* ============================================================================
* fit_step.sp
* Large closed-loop steps for the slew limits
* ============================================================================
* A 2 V differential output step up at tup and back down at tdown: the
* summing nodes open to about 200 mV, past the pair's linear range, so the
* steepest slope of each edge is the slew limit of that direction.
.param vicm  = 0.2
.param lp    = 0
.param vdd   = 1.8
.param vst   = 0.15
.param tup   = 1u
.param tdown = 2u
.param tedge = 1n

* ---------------------------------------------------------------------------
* Supply, sources and load
* ---------------------------------------------------------------------------
VDD  VDD 0 {vdd}
VSS  VSS 0 0
VSP  SP  0 PWL(0 {vicm-vst} {tup} {vicm-vst} {tup+tedge} {vicm+vst} {tdown} {vicm+vst} {tdown+tedge} {vicm-vst})
VSN  SN  0 PWL(0 {vicm+vst} {tup} {vicm+vst} {tup+tedge} {vicm-vst} {tdown} {vicm-vst} {tdown+tedge} {vicm+vst})
RSP  SP  INP  1k
RSN  SN  INN  1k
VOC  OC  0 0.8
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
tran 0.2n 3u 0 0.5n
let vo = v(OUTP) - v(OUTN)
wrdata step.dat vo
.endc
.end
