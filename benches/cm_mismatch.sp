* ============================================================================
* cm_mismatch.sp
* Output common-mode error at idle, per mismatch sample
* ============================================================================
* The operating point is the end of a 30 us transient from a supply ramp:
* a failed .op can leave the self-biased loops where they fell. The trim's
* rest point is placed in its window by current per finger: the window's
* ends are I0/4 and I0/6 a finger, I0 read in the high edge's sink.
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
save OUTP OUTN VOCM LP VDD xdut.xcm.g2
save @m.xdut.xcm.xtra.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcm.xtrb.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcm.xwhs.msky130_fd_pr__nfet_01v8[id]
tran 10n 30u 0 50n
let vcm = (v(OUTP) + v(OUTN)) / 2 - v(VOCM)
meas tran cm_a avg vcm from=28u to=30u
meas tran cm_b avg vcm from=26u to=28u
let cm_err_mv = abs(cm_a) * 1e3
let cm_drift_uv = abs(cm_a - cm_b) * 1e6
echo "cm_err_mv = $&cm_err_mv"
echo "cm_drift_uv = $&cm_drift_uv"

* trim against its window
let itrim = (@m.xdut.xcm.xtra.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcm.xtrb.msky130_fd_pr__pfet_01v8[id])
let iref  = @m.xdut.xcm.xwhs.msky130_fd_pr__nfet_01v8[id]
meas tran g2_v     avg v(xdut.xcm.g2) from=28u to=30u
meas tran trim_a   avg itrim from=28u to=30u
meas tran i0_a     avg iref  from=28u to=30u
meas tran lp_v  avg v(LP)  from=28u to=30u
meas tran vdd_v avg v(VDD) from=28u to=30u
* half A is cut in the lower setting, where LP sits at VDD
let fingers = 60 - 30 * lp_v / vdd_v
let per_finger = trim_a / fingers
let to_high = ln(i0_a / 4 / per_finger)
let to_low  = ln(per_finger / (i0_a / 6))
let nearer  = (to_high + to_low - abs(to_high - to_low)) / 2
let window_margin_pct = 100 * nearer / ln(1.5)
let trim_ua = trim_a * 1e6
let i0_ua = i0_a * 1e6
echo "g2_v = $&g2_v"
echo "trim_ua = $&trim_ua"
echo "i0_ua = $&i0_ua"
echo "window_margin_pct = $&window_margin_pct"
.endc
.end
