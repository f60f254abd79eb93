* ============================================================================
* wakeup.sp
* Wake-up from power-down, idle
* ============================================================================
* PD is asserted at tpd0, once power-up is over, and released tdown later;
* LP takes its final value {lp} at the release, from the other setting when
* lp_change is 1. benches/post_modes.py reads the time from release until
* the output CM stays within 10 mV of VOCM, and the least output voltage.
.param vicm      = 0.2
.param lp        = 0
.param lp_change = 0
.param tdown     = 100u
.param tpd0      = 25u
.param tafter    = 15u
.param tstop     = {tpd0 + tdown + tafter}

* ---- supply -----------------------------------------------------------------
Vdd VDD 0 PWL(0 0 1u 0 6u {vdd})
Vss VSS 0 0

.include ip/hailin.spice
Xd VDD VSS INP INN OUTP OUTN VOCM LP PD hailin

* ---- mode pins: 10 ns edges -----------------------------------------------------------
* LP before the release is {lp} xor {lp_change}
BLP LP 0 V = v(VDD) * (abs({lp} - {lp_change}) + ({lp} - abs({lp} - {lp_change})) * min(max((time - {tpd0} - {tdown}) / 10n, 0), 1))
BPD PD 0 V = v(VDD) * (min(max((time - {tpd0}) / 10n, 0), 1) - min(max((time - {tpd0} - {tdown}) / 10n, 0), 1))

* ---- inputs, VOCM, loads -------------------------------------------------------------
VSP SP 0 {vicm}
VSN SN 0 {vicm}
RSP SP INP 1k
RSN SN INN 1k
VOC VOCS 0 0.8
ROC VOCS VOCM 1k
CLP OUTP VSS 2p
CLN OUTN VSS 2p

* A long power-down is quiet: steps of up to 1 us, with the PD edges as breakpoints.
VBRK BRK 0 PWL(0 0 {tpd0} 0 {tpd0 + 10n} 1 {tpd0 + tdown} 1 {tpd0 + tdown + 10n} 0)
RBRK BRK 0 1meg

.csparam tdown_s = {tpd0}
.csparam tup_s   = {tpd0 + tdown}
.csparam tend_s  = {tstop}
.tran 10n {tstop} 0 1u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUTP OUTN VOCM @m.xd.xb.xm1.msky130_fd_pr__nfet_01v8[id]
run

* core current at the end
let tlast = tend_s - 1u
meas tran icore avg @m.xd.xb.xm1.msky130_fd_pr__nfet_01v8[id] from=$&tlast to=$&tend_s
let icore_ua = icore * 1e6
echo "icore_ua = $&icore_ua"

* wake-up time and least output: benches/post_modes.py
let t_pd = time * 0 + tdown_s
let t_release = time * 0 + tup_s
wrdata wakeup.dat OUTP OUTN VOCM t_pd t_release
.endc
.end
