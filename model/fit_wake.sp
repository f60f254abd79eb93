* ============================================================================
* fit_wake.sp
* Wake-up from power-down, for the model's wake time
* ============================================================================
* PD is asserted at tdown, after the amplifier has settled from its
* operating point, and released at tup. The fit reads the last time that the
* output CM leaves 10 mV about VOCM after release.
.param vicm  = 0.2
.param lp    = 0
.param vdd   = 1.8
.param tdown = 2u
.param tup   = 12u
.param tedge = 10n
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
* mode pins: lower setting from {lp}, power-down from tdown to tup
BLP  LP 0 V = {lp} * v(VDD)
VPD  PD 0 PWL(0 0 {tdown} 0 {tdown+tedge} {vdd} {tup} {vdd} {tup+tedge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(VOCM)
* times as the .param lines: down at 2 us, up at 12 us
tran 10n 30u 0 10n
let cm = (v(OUTP) + v(OUTN)) / 2 - v(VOCM)
wrdata wake.dat cm
.endc
.end
