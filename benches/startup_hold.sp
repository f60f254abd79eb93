* ============================================================================
* startup_hold.sp
* Bias core held off at full supply, then released
* ============================================================================
* Initial conditions hold the core off (VPC at VDD, VN and X at 0 V) for the
* operating point only; the transient releases them at full supply.
.param vdd = 1.8
.param lp = 0
.param vicm = 0.2

Vddb vddb 0 {vdd}
Vdda vdda 0 {vdd}
Xbias vddb 0 vbp vbpc vbpt vbn vbnc vbnt lp pd hailin_bias
Xfb inp inn vip vin outp outn 0 hailin_fb
Xfc vdda 0 vip vin o1p o1n vbp vbpc vbpt vbn vbnc vcmfb hailin_fc
Xcs vdda 0 o1p o1n outp outn vbp pd hailin_cs
Xcmfb vdda 0 outp outn vocm vcmfb vbp vbpc vbpt vbn vbnc vbnt lp pd hailin_cmfb
* mode pins: lower setting from {lp}, power-down off
BLP lp 0 V = {lp} * v(vddb)
VPD pd 0 0

* inputs at {vicm} through 1 kohm, VOCM 0.8 V through 1 kohm, 2 pF loads
Vinp sinp 0 {vicm}
Rinp sinp inp 1k
Vinn sinn 0 {vicm}
Rinn sinn inn 1k
Vocm socm 0 0.8
Rocm socm vocm 1k
Cop outp 0 2p
Con outn 0 2p

* replica of the core resistor XR1 of hailin_bias (same device and L) to read R here
Vrep nrep 0 0.05
XRREP nrep 0 0 sky130_fd_pr__res_high_po_1p41 L=61.2

.save v(vbp) v(vbpc) v(vbpt) v(vbn) v(vbnc) v(vbnt) v(xbias.vr) i(vddb) i(vrep)
.save @m.xbias.xs3.msky130_fd_pr__nfet_01v8[id]
.ic v(xbias.vpc)={vdd} v(xbias.vn)=0 v(xbias.x)=0
.tran 1n 50u 0 100n
.control
set num_threads=1
run
let tend = time[length(time)-1]
let t1 = 0.95 * tend
meas tran vr avg v(xbias.vr) from=$&t1 to=$&tend
meas tran irep avg i(vrep) from=$&t1 to=$&tend
meas tran iddb avg i(vddb) from=$&t1 to=$&tend
meas tran ist avg @m.xbias.xs3.msky130_fd_pr__nfet_01v8[id] from=$&t1 to=$&tend
meas tran istpk max @m.xbias.xs3.msky130_fd_pr__nfet_01v8[id] from=0 to=$&tend
let rcore = 0.05 / abs(irep)
let ibias_ua = 1e6 * abs(vr) / rcore
let istart_ua = 1e6 * abs(ist)
let istart_pk_ua = 1e6 * abs(istpk)
let isup_ua = 1e6 * abs(iddb)
echo "ibias_ua = $&ibias_ua"
echo "istart_ua = $&istart_ua"
echo "istart_pk_ua = $&istart_pk_ua"
echo "isup_ua = $&isup_ua"
foreach n vbp vbpc vbpt vbn vbnc vbnt
  let vv = v($n)[length(time)-1]
  echo "v_$n = $&vv"
end
.endc
.end
