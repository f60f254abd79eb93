* ============================================================================
* char_vocm.sp
* Range of VOCM over which the output common mode follows
* ============================================================================
* VOCM is swept at DC with the amplifier idle, on a 50 mV grid (each point
* costs an operating point of the whole amplifier). benches/post_vocm.py
* reads the ends of the range around 0.8 V in which the output CM stays
* within 10 mV of VOCM.
.param vicm = 0.2
.param lp   = 0
.param vdd  = 1.8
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(VOCM) v(VDD)
dc VOC 0.1 1.7 0.05
let vocm   = v(VOCM)
let cm_err = (v(OUTP) + v(OUTN)) / 2 - v(VOCM)
wrdata char_vocm.dat vocm cm_err
.endc
.end
