* ============================================================================
* stb_cm.sp
* Loop gain of the common-mode loop
* ============================================================================
* Middlebrook double injection. The five leaves are instantiated directly and
* the loop is broken at VCMFB between hailin_cmfb's output (VCMA, driver side)
* and hailin_fc's VCMFB input (VCMB, load side): voltage injection in a 0 V
* source in a first AC run, current injection into VCMB in a second. The
* differential loop stays closed.
* Tv = -v(VCMA)/v(VCMB); Ti = -i_drv/i_load; T = (Tv Ti - 1)/(Tv + Ti + 2).
* pm_deg = 180 + phase(T) at |T| = 1, phase unwrapped (cph).
.param vicm = 0.2
.param lp = 0
.param vdd = 1.8
VDD VDD 0 {vdd}
VSS VSS 0 0
VSP SP 0 {vicm}
VSN SN 0 {vicm}
RSP SP INP 1k
RSN SN INN 1k
VOC OC 0 0.8
ROC OC VOCM 1k
CLP OUTP 0 2p
CLN OUTN 0 2p
Xbias VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_bias
Xfb INP INN VIP VIN OUTP OUTN VSS hailin_fb
Xfc VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMB hailin_fc
Xcs VDD VSS O1P O1N OUTP OUTN VBP PD hailin_cs
Xcmfb VDD VSS OUTP OUTN VOCM VCMA VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_cmfb
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0
VIJ VCMB VCMA dc 0 ac 1
IIJ 0 VCMB dc 0 ac 0
.control
set num_threads=1
save v(VCMA) v(VCMB) i(VIJ)
ac dec 40 10 1g
let tv = -v(VCMA)/v(VCMB)
alter VIJ acmag=0
alter IIJ acmag=1
ac dec 40 10 1g
let idrv = i(VIJ)
let ti = idrv/(1 - idrv)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac dc_loop_gain_db find tdb at=10
* phase at |T| = 1 mapped into (-360, 0] before the margin is taken
let phw = phu - 360*ceil(phu/360)
let pm = 180 + phw
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&dc_loop_gain_db"
* gain margin as the least distance of |T| below 0 dB from ten times the
* crossover to 1 GHz: the phase need not cross -180 deg in the sweep
let ugf2 = 10*ugf
meas ac hfmax max tdb from=$&ugf2 to=1g
let gm_db = -hfmax
echo "gain_margin_db = $&gm_db"
* loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata stb_cm.dat tdb tph
.endc
.end
