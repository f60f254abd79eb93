* ============================================================================
* kickback.sp
* Precharged sampling capacitors switched onto both outputs
* ============================================================================
* An ADC's 2 pF sampling capacitor on each output, precharged to VOCM + 0.4 V
* (OUTP's) and VOCM - 0.4 V (OUTN's), is switched onto the outputs at tkick
* by a bootstrapped kit NMOS with a real gate edge. kick_ns is the last time
* OUTP - OUTN leaves the 1 mV band about its final value, from the gates'
* 50 % point; ron_ohm is one switch's on-resistance at 0.8 V, for the model's
* bench.
.param vicm  = 0.2
.param lp    = 0
.param vdd   = 1.8
.param vkick = 0.4
.param tpre  = 0.3u
.param tkick = 0.5u
.param tedge = 1n
.include ip/hailin.spice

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
X1   VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off
BLP  LP 0 V = {lp} * v(VDD)
VPD  PD 0 0

* ---------------------------------------------------------------------------
* Sampling capacitors, precharge and sampling gates
* ---------------------------------------------------------------------------
* precharge gates on until tpre, sampling gates on from tkick
VGP  GP  0 PWL(0 {vdd} {tpre} {vdd} {tpre+tedge} 0)
VGPB GPB 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd})
VGS  GS  0 PWL(0 0 {tkick} 0 {tkick+tedge} {vdd})
VPRP PRP 0 {0.8+vkick}
VPRN PRN 0 {0.8-vkick}
CSP  CSP 0 2p
CSN  CSN 0 2p
* 8/16 um gates at L 0.15: about 0.1 kohm, against 2 ns of settling in the loop
XPPN PRP GP  CSP VSS sky130_fd_pr__nfet_01v8 W=8  L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPP PRP GPB CSP VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPNN PRN GP  CSN VSS sky130_fd_pr__nfet_01v8 W=8  L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPNP PRN GPB CSN VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Sampling switches bootstrapped, as an ADC's sampler at this supply: a kit
* transmission gate reads 10 kohm at 0.8 V at ss_cold, where neither device
* has overdrive, and its resistance then moves several times over the kick,
* which a linear switch cannot follow. Each gate sits VDD above its output.
BGSP GSP 0 V = v(GS) / {vdd} * (v(OUTP) + {vdd})
BGSN GSN 0 V = v(GS) / {vdd} * (v(OUTN) + {vdd})
XSPN CSP GSP OUTP VSS sky130_fd_pr__nfet_01v8 W=8  L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNN CSN GSN OUTN VSS sky130_fd_pr__nfet_01v8 W=8  L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------------------
* One more switch, on, with 1 mV across it at 0.8 V
* ---------------------------------------------------------------------------
VRA  RA  0 0.8
VRB  RB  0 0.799
VON  ON  0 {0.799+vdd}
XRN  RA ON  RB VSS sky130_fd_pr__nfet_01v8 W=8  L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) i(VRA)
* times as the .param lines: tpre 0.3 us, tkick 0.5 us, tedge 1 ns, 1.5 us in all
tran 0.2n 1.5u 0 0.2n
let vd = v(OUTP) - v(OUTN)
wrdata kickback.dat vd
meas tran vfinal avg vd from=1.45u to=1.5u
meas tran ira avg i(VRA) from=0 to=0.3u
let err = abs(vd - vfinal)
meas tran tlast when err=1m fall=last
let t50 = 0.5u + 0.5n
let kick = (tlast - t50) * 1e9
let ron = 1m / abs(ira)
echo "kick_ns = $&kick"
echo "ron_ohm = $&ron"
.endc
.end
