* ============================================================================
* fit_open.sp
* Open-loop AC of both stages, O1 open and shorted
* ============================================================================
* The loop is closed at DC through 1 GH from each output to its network end
* (FBP, FBN) and driven at AC through 1 F, as in the ol bench. A copy of the
* network loads the outputs through 1 F: at AC only, so that the outputs carry
* one network's DC current, as in the amplifier. The first run writes vx, v1, vo and the network
* end; the second shorts O1 to ground at AC (CO1P, CO1N raised to 1 F) and
* writes the short's current, which is gm1 vx at low frequency.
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
RSP2 SP  INP2 1k
RSN2 SN  INN2 1k
VOC  OC  0 0.8
ROC  OC  VOCM 1k
CLP  OUTP 0 2p
CLN  OUTN 0 2p

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------
Xbias VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_bias
Xfb   INP INN VIP VIN FBP FBN VSS hailin_fb
Xfc   VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB hailin_fc
Xcs   VDD VSS O1P O1N OUTP OUTN VBP PD hailin_cs
Xcmfb VDD VSS OUTP OUTN VOCM VCMFB VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_cmfb
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0
Xfbl  INP2 INN2 VLP VLN LOP LON VSS hailin_fb
CLOP  OUTP LOP 1
CLON  OUTN LON 1

* ---------------------------------------------------------------------------
* Loop break and O1 short
* ---------------------------------------------------------------------------
LFP  OUTP FBP 1G
LFN  OUTN FBN 1G
CFP  FBP  ACP 1
CFN  FBN  ACN 1
VACP ACP  0 dc 0 ac 0.5
VACN ACN  0 dc 0 ac 0.5 180
CO1P O1P  SHP 1e-21
CO1N O1N  SHN 1e-21
VSHP SHP  0 0
VSHN SHN  0 0
* At ss_cold the stepping methods can fail the first operating point, and
* ngspice's transient fallback is no answer through the 1 GH inductors (it
* can stop with their two ends apart). A hint at the loop's DC point lets
* the operating point converge.
.nodeset v(OUTP)=0.8 v(OUTN)=0.8 v(FBP)=0.8 v(FBN)=0.8 v(O1P)=0.78 v(O1N)=0.78

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VIP) v(VIN) v(O1P) v(O1N) v(OUTP) v(OUTN) v(FBP) v(FBN) i(VSHP) i(VSHN)
ac dec 20 1 1g
let vx  = v(VIP) - v(VIN)
let v1  = v(O1P) - v(O1N)
let vo  = v(OUTP) - v(OUTN)
let vfb = v(FBP) - v(FBN)
wrdata open.dat vx v1 vo vfb
alter CO1P 1
alter CO1N 1
ac dec 20 1 1g
let vx  = v(VIP) - v(VIN)
let isc = i(VSHP) - i(VSHN)
wrdata short1.dat vx isc
.endc
.end
