* startup: bias generator with its loads; VDD from 0 over {tramp}
* What it is: hailin_bias on its own supply source (Vddb), and the four other
* leaves (hailin_fb, hailin_fc, hailin_cs, hailin_cmfb, wired as in
* ip/hailin.spice) on a second source (Vdda) with the same ramp, so every bias
* line carries its real gate load. Inputs at {vicm} and VOCM 0.8 V through
* 1 kohm, 2 pF per output. Both supplies ramp from 0 to {vdd} over {tramp};
* the run goes on to 1.2 tramp + 100 us (tmax = tstop/200, no uic: a 10 ms
* ramp takes well under a second), and the figures are read at the end.
* Figures:
*   ibias_ua     core (reference) current = V(core resistor XR1) / R, with R
*                read at this corner from a replica of XR1 in this deck
*                (same device and L, 50 mV across it): the core current itself,
*                whatever the mirrors do. A stuck core reads nA or less.
*                This is the locked row's figure (>= 1 uA).
*   istart_ua    drain current of the start-up injector xbias.xs3, averaged
*                over the last 5 % of the run: ~0 once the core runs.
*   istart_pk_ua its peak over the run (shows when the injector acted).
*   isup_ua      supply current of the bias block alone (nine 1:1 branches of
*                I0 plus the start-up pull-up: about 9.1 x ibias_ua).
*   v_vbp .. v_vbnt  the six bias lines at the end of the run.
* Run for: the locked row startup.ibias_ua >= 1 uA at tramp = 1u, 100u, 10m,
* at tt, ss_cold and ff_hot (all met on the schematic; with the injector
* removed, a dev copy stays stuck at tt 1u/100u and at ss_cold, so the row
* tests the start-up there).
.param vdd = 1.8
.param vicm = 0.2
.param tramp = 100u
.param tstop = {1.2*tramp + 100u}

Vddb vddb 0 PWL(0 0 {tramp} {vdd})
Vdda vdda 0 PWL(0 0 {tramp} {vdd})
Xbias vddb 0 vbp vbpc vbpt vbn vbnc vbnt hailin_bias
Xfb inp inn vip vin outp outn 0 hailin_fb
Xfc vdda 0 vip vin o1p o1n vbp vbpc vbpt vbn vbnc vcmfb hailin_fc
Xcs vdda 0 o1p o1n outp outn vbp hailin_cs
Xcmfb vdda 0 outp outn vocm vcmfb vbnt hailin_cmfb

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
.tran 1n {tstop} 0 {tstop/200}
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
