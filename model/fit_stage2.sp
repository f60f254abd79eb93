* ============================================================================
* fit_stage2.sp
* Stage 2 alone at AC, output open and shorted
* ============================================================================
* Stage 1 reaches stage 2 through 1 GH (O1P to G2P), so the loop holds the
* bias at DC, and stage 2's input is driven at AC through 1 F. The outputs
* keep the network, the CMFB sense and the 2 pF loads. The first run writes
* v2 and vo; the second shorts the outputs at AC (COP, CON raised to 1 F)
* and writes the shorts' current, gm2 v2 at low frequency and the Miller
* branch above it.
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
VOC  OC  0 0.8
ROC  OC  VOCM 1k
CLP  OUTP 0 2p
CLN  OUTN 0 2p

* ---------------------------------------------------------------------------
* Amplifier, stage 2's input on its own node
* ---------------------------------------------------------------------------
Xbias VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_bias
Xfb   INP INN VIP VIN OUTP OUTN VSS hailin_fb
Xfc   VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB hailin_fc
Xcs   VDD VSS G2P G2N OUTP OUTN VBP PD hailin_cs
Xcmfb VDD VSS OUTP OUTN VOCM VCMFB VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_cmfb
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0

* ---------------------------------------------------------------------------
* Stage break and output short
* ---------------------------------------------------------------------------
L2P  O1P  G2P 1G
L2N  O1N  G2N 1G
C2P  G2P  ACP 1
C2N  G2N  ACN 1
VACP ACP  0 dc 0 ac 0.5
VACN ACN  0 dc 0 ac 0.5 180
COP  OUTP SOP 1e-21
CON  OUTN SON 1e-21
VSOP SOP  0 0
VSON SON  0 0
* At ss_cold the stepping methods can fail the first operating point, and
* ngspice's transient fallback is no answer through the 1 GH inductors (it
* stopped with O1 at 0.13 V and stage 2's input at 0.88 V). A hint at the
* loop's DC point lets the operating point converge.
.nodeset v(OUTP)=0.8 v(OUTN)=0.8 v(O1P)=0.78 v(O1N)=0.78 v(G2P)=0.78 v(G2N)=0.78

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(G2P) v(G2N) v(OUTP) v(OUTN) i(VSOP) i(VSON)
ac dec 20 1 1g
let v2 = v(G2P) - v(G2N)
let vo = v(OUTP) - v(OUTN)
wrdata stage2.dat v2 vo
alter COP 1
alter CON 1
ac dec 20 1 1g
let v2  = v(G2P) - v(G2N)
let isc = i(VSOP) - i(VSON)
wrdata short2.dat v2 isc
.endc
.end
