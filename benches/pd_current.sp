* ============================================================================
* pd_current.sp
* Supply current in power-down
* ============================================================================
* The outputs are held at a rail (hold = -1 toward VSS, 1 toward VDD) or
* left alone (0) from power-up until PD is asserted at tpd, so G2 enters
* power-down at rest or wound to either end. The holding sources let go as
* PD rises; the current is read 10 us later.
.param vicm = 0.2
.param lp   = 0
.param hold = 0
.param tpd  = 20u
.param tstop = {tpd + 11u}

* ---- supply -----------------------------------------------------------------
Vdd VDD 0 PWL(0 0 1u 0 6u {vdd})
Vss VSS 0 0

.include ip/hailin.spice
Xd VDD VSS INP INN OUTP OUTN VOCM LP PD hailin

* ---- mode pins: PD rises in 10 ns at tpd ---------------------------------------------
BLP LP 0 V = {lp} * v(VDD)
BPD PD 0 V = v(VDD) * min(max((time - {tpd}) / 10n, 0), 1)

* ---- inputs, VOCM, loads ---------------------------------------------------------
VSP SP 0 {vicm}
VSN SN 0 {vicm}
RSP SP INP 1k
RSN SN INN 1k
VOC VOCS 0 0.8
ROC VOCS VOCM 1k
CLP OUTP VSS 2p
CLN OUTN VSS 2p

* ---- the hold: 10 mA into each output toward the chosen rail until tpd ------------------
IFP VSS OUTP PWL(0 {hold * 10m} {tpd} {hold * 10m} {tpd + 1n} 0)
IFN VSS OUTN PWL(0 {hold * 10m} {tpd} {hold * 10m} {tpd + 1n} 0)

.csparam tdown = {tpd}
.tran 10n {tstop} 0 100n
.control
set num_threads=1
save VDD OUTP OUTN i(Vdd) xd.xcm.g2
run
let tread = tdown + 10u
let tread1 = tread + 1u
let tg2 = tdown - 0.1u
meas tran g2_at_pd find v(xd.xcm.g2) at=$&tg2
meas tran idd_pd avg i(Vdd) from=$&tread to=$&tread1
let idd_pd_ua = -idd_pd * 1e6
echo "g2_at_pd_v = $&g2_at_pd"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
