* ============================================================================
* recover.sp
* Recovery from outputs forced to a rail at power-up
* ============================================================================
* A 10 mA current source into each output holds it past a rail through the
* supply ramp and lets go 10 us after it. At 0 A it is an open circuit, so
* nothing of the bench stays once released. post_recover.py takes the
* recovery time from recover.dat.

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vicm     = 0.2
.param lp       = 0
.param rail     = 1
.param tramp    = 1u
.param trelease = {max(tramp, 1u) + 10u}

* ---------------------------------------------------------------------------
* Supply, amplifier, sources and load
* ---------------------------------------------------------------------------
Vdd VDD 0 PWL(0 0 {tramp} {vdd})
Vss VSS 0 0
.include ip/hailin.spice
Xd VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off
BLP LP   0    V = {lp} * v(VDD)
VPD PD   0    0
VSP SP   0    {vicm}
VSN SN   0    {vicm}
RSP SP   INP  1k
RSN SN   INN  1k
VOC VOCS 0    0.8
ROC VOCS VOCM 1k
CLP OUTP VSS  2p
CLN OUTN VSS  2p

* overload, 10 mA toward the chosen rail
IFP VSS OUTP PWL(0 {(2*rail-1)*10m} {trelease} {(2*rail-1)*10m} {trelease+1n} 0)
IFN VSS OUTN PWL(0 {(2*rail-1)*10m} {trelease} {(2*rail-1)*10m} {trelease+1n} 0)
* release time as a source, so the record carries it
VTR TREL 0    {trelease}

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* A 20 ns step limit resolves a recovery of a few hundred ns.
.control
set num_threads=1
save OUTP OUTN VOCM TREL xd.xcm.g2
tran 10n 40u 0 20n
let vcm = (v(OUTP) + v(OUTN)) / 2 - v(VOCM)
let vd  = v(OUTP) - v(OUTN)
let g2  = v(xd.xcm.g2)
let trel = v(TREL)
meas tran held  avg vcm from=5u  to=9u
meas tran cmerr avg vcm from=38u to=40u
meas tran vdiff avg vd  from=38u to=40u
let vocm_err_mv = abs(cmerr) * 1e3
let vdiff_mv    = abs(vdiff) * 1e3
let held_mv     = held * 1e3
echo "held_mv = $&held_mv"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vdiff_mv = $&vdiff_mv"

* record for post_recover.py
set wr_singlescale
set wr_vecnames
wrdata recover.dat vcm vd g2 trel
.endc
.end
