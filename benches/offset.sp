* ============================================================================
* offset.sp
* Idle offset, output CM and trim, per mismatch sample
* ============================================================================
* vos_mv is (OUTP - OUTN) / 4 and vos_core_mv is V(VIP) - V(VIN), both signed,
* averaged over the last 2 us of a 30 us transient from a supply ramp. A
* transient stands in for .op, which could fall silently into a transient
* operating point. A railed or unsettled amplifier has no offset, so both
* figures are withheld unless the output CM is within 50 mV of VOCM and the
* pins' figure moved less than 10 uV between the last two 2 us windows.
* The output CM error and the trim's rest point are read at the same point,
* one run a sample serving the offset and the CM loop's mismatch rows. The
* trim's rest point is placed in its window by current per finger: the
* window's ends are I0/4 and I0/6 a finger, I0 read in the high edge's sink.
.param vicm = 0.2
.param lp   = 0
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
save OUTP OUTN VOCM LP VDD xdut.VIP xdut.VIN xdut.xcm.g2
save @m.xdut.xcm.xtra.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcm.xtrb.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcm.xwhs.msky130_fd_pr__nfet_01v8[id]
tran 10n 30u 0 50n
let vod = v(OUTP) - v(OUTN)
let vcore = v(xdut.VIP) - v(xdut.VIN)
let vcm = (v(OUTP) + v(OUTN)) / 2 - v(VOCM)
meas tran vod_a avg vod from=28u to=30u
meas tran vod_b avg vod from=26u to=28u
meas tran vcore_a avg vcore from=28u to=30u
meas tran vcm_a avg vcm from=28u to=30u
meas tran vcm_b avg vcm from=26u to=28u
let vos_mv = vod_a / 4 * 1e3
let vos_core_mv = vcore_a * 1e3
* settling check
let vos_drift_uv = abs(vod_a - vod_b) / 4 * 1e6
let cm_err_mv = abs(vcm_a) * 1e3
* checked operating point
if cm_err_mv < 50 & vos_drift_uv < 10
  echo "vos_mv = $&vos_mv"
  echo "vos_core_mv = $&vos_core_mv"
else
  echo "offset: not a working amplifier: output CM $&cm_err_mv mV from VOCM, drift $&vos_drift_uv uV"
end
echo "vos_drift_uv = $&vos_drift_uv"

* output CM
let cm_drift_uv = abs(vcm_a - vcm_b) * 1e6
echo "cm_err_mv = $&cm_err_mv"
echo "cm_drift_uv = $&cm_drift_uv"

* trim against its window
let itrim = (@m.xdut.xcm.xtra.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcm.xtrb.msky130_fd_pr__pfet_01v8[id])
let iref  = @m.xdut.xcm.xwhs.msky130_fd_pr__nfet_01v8[id]
meas tran g2_v   avg v(xdut.xcm.g2) from=28u to=30u
meas tran trim_a avg itrim from=28u to=30u
meas tran i0_a   avg iref  from=28u to=30u
meas tran lp_v   avg v(LP)  from=28u to=30u
meas tran vdd_v  avg v(VDD) from=28u to=30u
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
