* ============================================================================
* cm_mismatch.sp
* Output common-mode error at idle, per mismatch sample
* ============================================================================
* The operating point is the end of a 30 us transient from a supply ramp:
* a failed .op can leave the self-biased loops where they fell.
.param vicm = 0.2
.param lp = 0
.param tramp = 2u
Vdd VDD 0 PWL(0 0 0.1u 0 {0.1u+tramp} {vdd})
Vss VSS 0 0
.include ip/hailin.spice
Xdut VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0
VSP SP 0 {vicm}
VSN SN 0 {vicm}
RSP SP INP 1k
RSN SN INN 1k
VOC VOCS 0 0.8
ROC VOCS VOCM 1k
CLP OUTP VSS 2p
CLN OUTN VSS 2p
.control
set num_threads=1
save OUTP OUTN VOCM
tran 10n 30u 0 50n
let vcm = (v(OUTP) + v(OUTN)) / 2 - v(VOCM)
meas tran cm_a avg vcm from=28u to=30u
meas tran cm_b avg vcm from=26u to=28u
let cm_err_mv = abs(cm_a) * 1e3
let cm_drift_uv = abs(cm_a - cm_b) * 1e6
echo "cm_err_mv = $&cm_err_mv"
echo "cm_drift_uv = $&cm_drift_uv"
.endc
.end
