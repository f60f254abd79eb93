* ============================================================================
* mode_change.sp
* Setting changed while amplifying, against a twin
* ============================================================================
* Xd changes setting at tsw, at a phase of the output sine (0 a zero
* crossing, 90 a peak); Xr is the same amplifier held in the final setting
* from the start, so its outputs are the signal that Xd must return to.
* benches/post_modes.py reads the CM excursion and the settling time.
.param lp_end = 1
.param phase  = 90
.param vicm   = 0.2
.param vpin   = 0.1
.param f0     = 20k
.param tsig   = 15u
.param tsw    = 30u
.param tstop  = 40u
.param tmax   = 50n

* ---- supply -----------------------------------------------------------------
Vdd VDD 0 PWL(0 0 1u 0 6u {vdd})
Vss VSS 0 0

.include ip/hailin.spice
Xd VDD VSS INPD INND OUTPD OUTND VOCM LPD PD hailin
Xr VDD VSS INPR INNR OUTPR OUTNR VOCM LPR PD hailin

* ---- mode pins ----------------------------------------------------------------
* Xd starts in the other setting and crosses over in 10 ns at tsw.
BLPD LPD 0 V = v(VDD) * ((1 - {lp_end}) + (2 * {lp_end} - 1) * min(max((time - {tsw}) / 10n, 0), 1))
BLPR LPR 0 V = {lp_end} * v(VDD)
VPD  PD  0 0

* ---- Rg replica -----------------------------------------------------------------
XREP RGREP 0 0 0 0 0 0 hailin_fb
VREP RGREP 0 0.1

* ---- sources: 1.6 Vppd out from tsig, 1 k a side ------------------------------------
BSP SP 0 V = {vicm} + {vpin} * (1 + 1k * (-i(VREP)) / 0.1) * sin(2 * pi * {f0} * (time - {tsw}) + {phase} * pi / 180) * u(time - {tsig})
BSN SN 0 V = {vicm} - {vpin} * (1 + 1k * (-i(VREP)) / 0.1) * sin(2 * pi * {f0} * (time - {tsw}) + {phase} * pi / 180) * u(time - {tsig})
RSPD SP INPD 1k
RSND SN INND 1k
RSPR SP INPR 1k
RSNR SN INNR 1k
VOC VOCS 0 0.8
ROC VOCS VOCM 1k

* ---- ADC sampling capacitors ------------------------------------------------------
CLPD OUTPD VSS 2p
CLND OUTND VSS 2p
CLPR OUTPR VSS 2p
CLNR OUTNR VSS 2p

.csparam tswitch = {tsw}
.csparam tfinal = {tstop}
.options method=gear
.tran 10n {tstop} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUTPD OUTND OUTPR OUTNR VOCM xd.xcm.g2 @m.xd.xb.xm1.msky130_fd_pr__nfet_01v8[id]
run

* G2 just before the change and at the end
let tsw = tswitch
let tpre = tsw - 0.5u
let tend = tfinal
let tlast = tend - 0.5u
meas tran g2_before avg v(xd.xcm.g2) from=$&tpre to=$&tsw
meas tran g2_after avg v(xd.xcm.g2) from=$&tlast to=$&tend
let g2_shift_mv = abs(g2_after - g2_before) * 1e3
echo "g2_before_v = $&g2_before"
echo "g2_after_v = $&g2_after"
echo "g2_shift_mv = $&g2_shift_mv"

* core current: XM1 carries I0
meas tran icore_min min @m.xd.xb.xm1.msky130_fd_pr__nfet_01v8[id] from=$&tpre to=$&tend
let icore_min_ua = icore_min * 1e6
echo "icore_min_ua = $&icore_min_ua"

* CM excursion and settling: benches/post_modes.py
let cm_err = (v(OUTPD) + v(OUTND)) / 2 - v(VOCM)
let dm_err = (v(OUTPD) - v(OUTND)) - (v(OUTPR) - v(OUTNR))
let dm_ref = v(OUTPR) - v(OUTNR)
let t_switch = time * 0 + tsw
wrdata mode_change.dat cm_err dm_err dm_ref t_switch
.endc
.end
