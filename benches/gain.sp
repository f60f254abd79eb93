* ============================================================================
* gain.sp
* Closed-loop DC gain at the pins, two plateaus
* ============================================================================
* The gain is taken from two settled DC plateaus at -0.4 V and +0.4 V of
* output, so the offset cancels and the figure is the network's ratio plus
* finite loop gain. A transient from a supply ramp stands in for .op, which
* could fall silently into a transient operating point. Figures are withheld
* unless both plateaus have their output CM within 50 mV of VOCM and settled.

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vicm  = 0.2
.param lp    = 0
.param tramp = 2u
.param vstep = 0.12

* ---------------------------------------------------------------------------
* Supply, amplifier, source and load
* ---------------------------------------------------------------------------
Vdd VDD 0 PWL(0 0 0.1u 0 {0.1u+tramp} {vdd})
Vss VSS 0 0
.include ip/hailin.spice
Xdut VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0

* plateaus
* Each side steps from -vstep to +vstep around vicm over 1 us at 28 us.
VSP SP 0 PWL(0 {vicm-vstep} 28u {vicm-vstep} 29u {vicm+vstep})
VSN SN 0 PWL(0 {vicm+vstep} 28u {vicm+vstep} 29u {vicm-vstep})
RSP SP   INP  1k
RSN SN   INN  1k
VOC VOCS 0    0.8
ROC VOCS VOCM 1k
CLP OUTP VSS  2p
CLN OUTN VSS  2p

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save OUTP OUTN INP INN VOCM
tran 10n 44u 0 50n
let vod = v(OUTP) - v(OUTN)
let vid = v(INP) - v(INN)
let vcm = (v(OUTP) + v(OUTN)) / 2 - v(VOCM)

* low plateau
meas tran vod_low   avg vod from=26u to=28u
meas tran vod_low_b avg vod from=24u to=26u
meas tran vid_low   avg vid from=26u to=28u
meas tran vcm_low   avg vcm from=26u to=28u

* high plateau
meas tran vod_high   avg vod from=42u to=44u
meas tran vod_high_b avg vod from=40u to=42u
meas tran vid_high   avg vid from=42u to=44u
meas tran vcm_high   avg vcm from=42u to=44u

let gain       = (vod_high - vod_low) / (vid_high - vid_low)
let drift_low  = abs(vod_low - vod_low_b) * 1e6
let drift_high = abs(vod_high - vod_high_b) * 1e6
let drift_uv   = (drift_low gt drift_high) * drift_low + (drift_low le drift_high) * drift_high
let cm_low     = abs(vcm_low) * 1e3
let cm_high    = abs(vcm_high) * 1e3
let cm_err_mv  = (cm_low gt cm_high) * cm_low + (cm_low le cm_high) * cm_high

* checked operating point
if cm_err_mv < 50 & drift_uv < 10
  let gain_err_pct = abs(gain / 4 - 1) * 100
  echo "gain = $&gain"
  echo "gain_err_pct = $&gain_err_pct"
else
  echo "gain: not a working amplifier: output CM $&cm_err_mv mV from VOCM, drift $&drift_uv uV"
end
echo "gain_drift_uv = $&drift_uv"
.endc
.end
