* ============================================================================
* fit_stage1.sp
* Stage 1's static transfer curve, outputs held
* ============================================================================
* hailin_fc alone on its bias block: O1P and O1N held at their idle level,
* VCMFB at its idle voltage and the pair's gates at the summing nodes' idle
* common mode, all three read by the fit from the closed loop (fit_swing).
* The differential input runs over +/-0.3 V, past the stage's current limit.
.param vdd   = 1.8
.param lp    = 0
.param o1cm  = 0.85
.param vxcm  = 0.26
.param vcmfb = 0.7

* ---------------------------------------------------------------------------
* Supply, bias and stage
* ---------------------------------------------------------------------------
VDD  VDD 0 {vdd}
VSS  VSS 0 0
Xbias VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_bias
Xfc   VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB hailin_fc
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0
VFB  VCMFB 0 {vcmfb}

* ---------------------------------------------------------------------------
* Input and held outputs
* ---------------------------------------------------------------------------
VID  DIFF 0 0
VCM  CM   0 {vxcm}
EIP  VIP  CM DIFF 0  0.5
EIN  VIN  CM DIFF 0 -0.5
VOP  O1P  0 {o1cm}
VON  O1N  0 {o1cm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VOP#branch VON#branch
dc VID -0.3 0.3 0.005
* current into O1P less O1N: the sources' branch currents flow out of the stage
let iout = VON#branch - VOP#branch
wrdata stage1.dat iout
.endc
.end
