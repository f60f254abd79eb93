* ============================================================================
* fc_gm.sp
* Differential transconductance of hailin_fc alone
* ============================================================================
* O1P and O1N are held near their idle level in the amplifier, and VCMFB is
* tied to VBN so the CMFB sinks copy the fixed ones. gm_ms is signed: a pair
* wired to the wrong side reads negative.
.param vicm = 0.2
.param lp = 0
.param vdd = 1.8

* ---- supply and bias ----
* The bias block is not drawn: its schematic feeds the drawn stage here.
.include ip/hailin_bias.spice
VDD VDD 0 PWL(0 0 1u {vdd})
VSS VSS 0 0
Xbias VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_bias
Xfc   VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VBN hailin_fc
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0

* ---- input: -5 mV, then +5 mV from 20 us ----
VID DIFF 0 PWL(0 -5m 20u -5m 21u 5m)
EIP VIP CM DIFF 0 0.5
EIN VIN CM DIFF 0 -0.5
VCM CM 0 {vicm}

* ---- outputs held ----
VOP O1P 0 0.85
VON O1N 0 0.85

.control
set num_threads=1
save VDD#branch VOP#branch VON#branch
tran 20n 40u 0 100n
let iout = VOP#branch - VON#branch
meas tran iout_low avg iout from=15u to=19u
meas tran iout_high avg iout from=35u to=39u
meas tran idd avg VDD#branch from=35u to=39u
let gm = (iout_low - iout_high) / 10m * 1000
let idd_ua = abs(idd) * 1e6
echo "gm_ms = $&gm"
echo "idd_ua = $&idd_ua"
.endc
.end
