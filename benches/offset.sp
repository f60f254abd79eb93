* ============================================================================
* offset.sp
* Untrimmed input offset at the pins and at the core
* ============================================================================
* vos_mv is (OUTP - OUTN) / 4 and vos_core_mv is V(VIP) - V(VIN), both signed,
* averaged over the last 2 us of a 30 us transient from a supply ramp. A
* transient stands in for .op, which could fall silently into a transient
* operating point. A railed or unsettled amplifier has no offset, so both
* figures are withheld unless the output CM is within 50 mV of VOCM and the
* pins' figure moved less than 10 uV between the last two 2 us windows.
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
save OUTP OUTN VOCM xdut.VIP xdut.VIN
tran 10n 30u 0 50n
let vod = v(OUTP) - v(OUTN)
let vcore = v(xdut.VIP) - v(xdut.VIN)
let vcm = (v(OUTP) + v(OUTN)) / 2 - v(VOCM)
meas tran vod_a avg vod from=28u to=30u
meas tran vod_b avg vod from=26u to=28u
meas tran vcore_a avg vcore from=28u to=30u
meas tran vcm_a avg vcm from=28u to=30u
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
.endc
.end
