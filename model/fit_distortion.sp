* ============================================================================
* fit_distortion.sp
* Open-loop distortion of both stages at 20 kHz
* ============================================================================
* The pair's gates are driven from the summing nodes through a 1 Gohm, 1 F
* low-pass, so the loop holds the bias at DC, plus a cosine of vxpk each side
* that starts at t = 0: the differential loop is open at 20 kHz while the
* common-mode loop, stage 2's Miller loop and the network's load on the
* outputs stay as in the amplifier. Under an input that starts as a cosine
* the dominant pole leaves a start-up of only f_p1 / f0 of the swing.
.param vicm = 0.2
.param lp   = 0
.param vdd  = 1.8
.param vxpk = 0.1m
.param f0   = 20k

* ---------------------------------------------------------------------------
* Supply, sources and load
* ---------------------------------------------------------------------------
VDD  VDD 0 {vdd}
VSS  VSS 0 0
VSP  SP  0 {vicm}
VSN  SN  0 {vicm}
RSP  SP  INP  1k
RSN  SN  INN  1k
VOC  OC  0 0.8
ROC  OC  VOCM 1k
CLP  OUTP 0 2p
CLN  OUTN 0 2p

* ---------------------------------------------------------------------------
* Amplifier, the pair's gates on their own nodes
* ---------------------------------------------------------------------------
Xbias VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_bias
Xfb   INP INN VIP VIN OUTP OUTN VSS hailin_fb
Xfc   VDD VSS GIP GIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB hailin_fc
Xcs   VDD VSS O1P O1N OUTP OUTN VBP PD hailin_cs
Xcmfb VDD VSS OUTP OUTN VOCM VCMFB VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_cmfb
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0

* ---------------------------------------------------------------------------
* Loop break and drive
* ---------------------------------------------------------------------------
RLP  VIP  LPP 1G
RLN  VIN  LPN 1G
CLPP LPP  0   1
CLPN LPN  0   1
BGP  GIP  0 V = v(LPP) + {vxpk} * cos(2 * pi * {f0} * time) * (time > 0)
BGN  GIN  0 V = v(LPN) - {vxpk} * cos(2 * pi * {f0} * time) * (time > 0)

.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(GIP) v(GIN) v(VIP) v(VIN) v(O1P) v(O1N) v(OUTP) v(OUTN)
tran 20n 160u 0 20n
let vg = v(GIP) - v(GIN)
let vx = v(VIP) - v(VIN)
let v1 = v(O1P) - v(O1N)
let vo = v(OUTP) - v(OUTN)
wrdata distortion.dat vg vx v1 vo
.endc
.end
