* hailin stb_dm: loop gain of the differential loop (Middlebrook double injection).
* The five leaves are instantiated directly; the loop is broken between each
* output (OUTP/OUTN, driver side) and its feedback-network end (FBP/FBN, load
* side) by a 0 V source that carries the differential voltage injection in a
* first AC run; a differential current injection into FBP/FBN in a second run.
* Tv = -vd(OUT)/vd(FB); Ti = -i_drv/i_load; T = (Tv Ti - 1)/(Tv + Ti + 2).
* The CM loop stays closed (antisymmetric injection). pm_deg = 180 + phase(T)
* at |T| = 1, phase unwrapped (cph) from 0 deg at low frequency.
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
Xfb INP INN VIP VIN FBP FBN VSS hailin_fb
Xfc VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB hailin_fc
Xcs VDD VSS O1P O1N OUTP OUTN VBP PD hailin_cs
Xcmfb VDD VSS OUTP OUTN VOCM VCMFB VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_cmfb
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0
* injection: v(FBP) = v(OUTP) + vinj
VIJP FBP OUTP dc 0 ac 0.5
VIJN FBN OUTN dc 0 ac 0.5 180
IIJP 0 FBP dc 0 ac 0
IIJN 0 FBN dc 0 ac 0
.control
set num_threads=1
save v(OUTP) v(OUTN) v(FBP) v(FBN) i(VIJP) i(VIJN)
ac dec 40 1k 1g
let tv = -(v(OUTP)-v(OUTN))/(v(FBP)-v(FBN))
alter VIJP acmag=0
alter VIJN acmag=0
alter IIJP acmag=0.5
alter IIJN acmag=0.5
alter IIJN acphase=180
ac dec 40 1k 1g
* injected diff current 1 A into FB; i(VIJx) flows FB -> OUT (into the driver)
let idrv = i(VIJP)-i(VIJN)
let ti = idrv/(1 - idrv)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac t_lf_db find tdb at=1e3
* phase at |T| = 1 mapped into (-360, 0] before the margin is taken
let phw = phu - 360*ceil(phu/360)
let pm = 180 + phw
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "t_1khz_db = $&t_lf_db"
meas ac f180 when tph=-180 fall=1
meas ac gm180 find tdb when tph=-180 fall=1
let gm_db = -gm180
echo "gain_margin_db = $&gm_db"
* loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata stb_dm.dat tdb tph
.endc
.end
