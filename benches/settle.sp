* hailin settle: 0.1% settling of a 1 V differential output step.
* Top cell hailin. Inputs through 1 kohm from {vicm} plus a differential step
* of +/-0.15 V at the sources (0.3 V diff; 0.25 V diff at the pins with the
* 5 kohm Rg) at tstep, edge {tedge}: OUTP-OUTN goes from -0.5 V to +0.5 V
* (each output +/-0.25 V around 0.8 V). Final value = v(OUTP,OUTN) averaged over
* the last 50 ns of the window; t_settle_ns = last time |v - vfinal| falls
* through 1 mV (0.1% of 1 V), measured from the input step's 50% point.
.param vicm = 0.2
.param lp = 0
.param vdd = 1.8
.param tedge = 1n
.param tstep = 1u
.param vst = 0.075
.include ip/hailin.spice
VDD VDD 0 {vdd}
VSS VSS 0 0
VSP SP 0 PWL(0 {vicm-vst} {tstep} {vicm-vst} {tstep+tedge} {vicm+vst})
VSN SN 0 PWL(0 {vicm+vst} {tstep} {vicm+vst} {tstep+tedge} {vicm-vst})
RSP SP INP 1k
RSN SN INN 1k
VOC OC 0 0.8
ROC OC VOCM 1k
CLP OUTP 0 2p
CLN OUTN 0 2p
X1 VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN)
tran 0.2n 2.5u 0 0.2n
let vd = v(OUTP)-v(OUTN)
wrdata settle.dat vd
meas tran vinit avg vd from=0.9u to=0.99u
meas tran vfinal avg vd from=2.45u to=2.5u
let err = abs(vd - vfinal)
meas tran tlast when err=1m fall=last
let t50 = 1u + 0.5n
let tset = (tlast - t50)*1e9
let step = vfinal - vinit
echo "t_settle_ns = $&tset"
echo "step_v = $&step"
.endc
.end
