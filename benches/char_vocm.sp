* ============================================================================
* char_vocm.sp
* Range of VOCM over which the output common mode follows
* ============================================================================
* Each point of a 50 mV grid from 0.25 to 1.45 V is a power-up from VSS
* with VOCM held, the amplifier idle, and its output CM error is read 18 to
* 20 us in. An operating point swept at DC follows its own branch from the
* point before: at ss_cold it held the output CM at VOCM 0.45 to 0.55 V,
* where a power-up settles 12 to 31 mV low. benches/post_vocm.py reads the
* ends of the range around 0.8 V in which the error stays within 10 mV.
.param vicm = 0.2
.param lp   = 0
.param vdd  = 1.8
.include ip/hailin.spice

* ---------------------------------------------------------------------------
* Supply, sources and load
* ---------------------------------------------------------------------------
VDD  VDD 0 PWL(0 0 1u {vdd})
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
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ---- results plot, one entry a grid point ----
setplot new
set results = $curplot
let vocm   = vector(25)
let cm_err = vector(25)
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let {$results}.vocm[$i] = 0.25 + 0.05 * $i
  let vset = {$results}.vocm[$i]
  alter VOC dc = $&vset
  save v(OUTP) v(OUTN) v(VOCM)
  tran 20n 20u 0 50n
  let cm = (v(OUTP) + v(OUTN)) / 2 - v(VOCM)
  meas tran cm_end avg cm from=18u to=20u
  let {$results}.cm_err[$i] = cm_end
  destroy $curplot
end
setplot $results
wrdata char_vocm.dat vocm cm_err
.endc
.end
