* ============================================================================
* recover_ramp.sp
* Recovery from railed outputs on a slow supply ramp
* ============================================================================
* The supply ramps from 0 over {tramp} while a 10 mA source holds each output
* at a rail ({rail} = 1 up to VDD, 0 down to VSS). The overload lets go 10 us
* after the ramp ends, and the output CM error is read 29 us later. Every
* time follows tramp, so a 10 ms ramp runs to its end. A current source at
* 0 A is an open circuit, so nothing of the bench stays once released.

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vicm     = 0.2
.param lp       = 0
.param rail     = 1
.param tramp    = 10m
.param trelease = {tramp + 10u}
.param tstop    = {tramp + 40u}

* ---------------------------------------------------------------------------
* Supply, amplifier, sources and load
* ---------------------------------------------------------------------------
Vdd VDD 0 PWL(0 0 {tramp} {vdd})
Vss VSS 0 0
.include ip/hailin.spice
Xd VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0
VSP SP   0    {vicm}
VSN SN   0    {vicm}
RSP SP   INP  1k
RSN SN   INN  1k
VOC VOCS 0    0.8
ROC VOCS VOCM 1k
CLP OUTP VSS  2p
CLN OUTN VSS  2p

* overload
IFP VSS OUTP PWL(0 {(2*rail-1)*10m} {trelease} {(2*rail-1)*10m} {trelease+1n} 0)
IFN VSS OUTN PWL(0 {(2*rail-1)*10m} {trelease} {(2*rail-1)*10m} {trelease+1n} 0)

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* The step limit of tstop / 2000 carries the ramp; after the release the
* simulator's steps grow again, so the error is read at one instant (1 us
* before the end) rather than averaged over a window that may hold no point.
.save v(OUTP) v(OUTN) v(VOCM)
.tran 50n {tstop} 0 {tstop/2000}
.control
set num_threads=1
run
let vcm = (v(OUTP) + v(OUTN)) / 2 - v(VOCM)
let vd  = v(OUTP) - v(OUTN)
let tend = time[length(time)-1]
let t1   = tend - 1u
meas tran cmerr find vcm at=$&t1
meas tran vdiff find vd  at=$&t1
let vocm_err_mv = abs(cmerr) * 1e3
let vdiff_mv    = abs(vdiff) * 1e3
echo "vocm_err_mv = $&vocm_err_mv"
echo "vdiff_mv = $&vdiff_mv"
.endc
.end
