* ============================================================================
* fit_swing.sp
* Closed-loop DC sweep into both swing limits
* ============================================================================
* The differential source runs from 0 to +1.0 V and to -1.0 V, about twice what
* takes the outputs to their limits, so each output and O1 reach the end of
* their range in both directions.
.param vicm = 0.2
.param lp   = 0
.param vdd  = 1.8

* ---------------------------------------------------------------------------
* Supply, sources and load
* ---------------------------------------------------------------------------
VDD  VDD 0 {vdd}
VSS  VSS 0 0
VSD  SD  0 0
VCM  CM  0 {vicm}
ESP  SP  CM SD 0  0.5
ESN  SN  CM SD 0 -0.5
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
* At ss_cold the stepping methods can fail the first operating point; a hint
* at the loop's DC point lets it converge.
.nodeset v(OUTP)=0.8 v(OUTN)=0.8 v(O1P)=0.78 v(O1N)=0.78

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(O1P) v(O1N) v(VIP) v(VIN) v(VCMFB)
* idle levels for the stage-1 bench
op
let o1_cm = (v(O1P) + v(O1N)) / 2
let vx_cm = (v(VIP) + v(VIN)) / 2
let vcmfb = v(VCMFB)
echo "o1_cm_v = $&o1_cm"
echo "vx_cm_v = $&vx_cm"
echo "vcmfb_v = $&vcmfb"
dc VSD 0 1.0 0.1
let v1 = v(O1P) - v(O1N)
wrdata swing_up.dat v(OUTP) v(OUTN) v1
dc VSD 0 -1.0 -0.1
let v1 = v(O1P) - v(O1N)
wrdata swing_down.dat v(OUTP) v(OUTN) v1
.endc
.end
