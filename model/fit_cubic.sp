* ============================================================================
* fit_cubic.sp
* Stage 2's open-loop distortion at full swing
* ============================================================================
* Stage 2 is driven as in fit_stage2 (stage 1 through 1 GH, the input through
* 1 F) by a 20 kHz sine of v2pk each side, which the fit sets for 1.6 Vppd
* at the outputs. The record's third harmonic gives the cubic term.
.param vicm = 0.2
.param vdd  = 1.8
.param v2pk = 20m
.param f0   = 20k
.param tdel = 5u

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
Xbias VDD VSS VBP VBPC VBPT VBN VBNC VBNT hailin_bias
Xfb   INP INN VIP VIN OUTP OUTN VSS hailin_fb
Xfc   VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB hailin_fc
Xcs   VDD VSS G2P G2N OUTP OUTN VBP hailin_cs
Xcmfb VDD VSS OUTP OUTN VOCM VCMFB VBNT hailin_cmfb

* ---------------------------------------------------------------------------
* Stage break and drive
* ---------------------------------------------------------------------------
L2P  O1P  G2P 1G
L2N  O1N  G2N 1G
C2P  G2P  ACP 1
C2N  G2N  ACN 1
VACP ACP  0 sin(0  {v2pk} {f0} {tdel})
VACN ACN  0 sin(0 {-v2pk} {f0} {tdel})

.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(G2P) v(G2N)
tran 20n 105u 0 20n
let vo = v(OUTP) - v(OUTN)
let v2 = v(G2P) - v(G2N)
wrdata cubic.dat vo v2
.endc
.end
