* ============================================================================
* main.sp
* Whole amplifier from a supply ramp, then 20 kHz gain
* ============================================================================
.param vicm  = 0.2
.param lp    = 0
.param tramp = 5u

* ---- supply: ramp over tramp, 1 us after t = 0 -------------------------------
Vdd VDD 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
Vss VSS 0 0

.include ip/hailin.spice
Xdut VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off, each through an ammeter
BLP LPS 0 V = {lp} * v(VDD)
VLP LPS LP 0
VPD PD 0 0

* ---- Rg replica ---------------------------------------------------------------
* A second network with every pin but INP grounded reads Rg at this corner, so
* the sources can put +/-0.1 V on each pin (1.6 Vppd out) whatever the resistors.
XREP RGREP 0 0 0 0 0 0 hailin_fb
VREP RGREP 0 0.1

* ---- sources: 20 kHz from 50 us, 1 k a side -------------------------------------
BSP SP 0 V = {vicm} + 0.1 * (1 + 1k * (-i(VREP)) / 0.1) * sin(2 * pi * 20k * (time - 50u)) * u(time - 50u)
BSN SN 0 V = {vicm} - 0.1 * (1 + 1k * (-i(VREP)) / 0.1) * sin(2 * pi * 20k * (time - 50u)) * u(time - 50u)
RSP SP INP 1k
RSN SN INN 1k

* VOCM: 50 mV step at 30 us, back at 40 us
VOC VOCS 0 PWL(0 0.8 30u 0.8 30.002u 0.85 40u 0.85 40.002u 0.8)
ROC VOCS VOCM 1k

* ---- ADC sampling capacitors ------------------------------------------------
CLP OUTP VSS 2p
CLN OUTN VSS 2p

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VDD OUTP OUTN INP INN VOCM i(Vdd) i(VOC) i(VLP) i(VPD)
tran 20n 150u 0 50n

* idle: 19 us after the supply, once the slowest power-up (ss_cold) is over
* idle supply current
let idd = -i(Vdd)
meas tran idd_a avg idd from=25u to=30u
let idd_ma = idd_a * 1e3
echo "idd_ma = $&idd_ma"

* VOCM pin current: a gate only
meas tran ivocm_a avg i(VOC) from=25u to=29.9u
let ivocm_na = abs(ivocm_a) * 1e9
echo "ivocm_na = $&ivocm_na"

* mode pin currents: gates only
meas tran ilp_a avg i(VLP) from=25u to=29.9u
let ilp_na = abs(ilp_a) * 1e9
echo "ilp_na = $&ilp_na"
meas tran ipd_a avg i(VPD) from=25u to=29.9u
let ipd_na = abs(ipd_a) * 1e9
echo "ipd_na = $&ipd_na"

* output CM step response
let vcm = (v(OUTP) + v(OUTN)) / 2
meas tran cm0 avg vcm from=28u to=30u
meas tran cm1 avg vcm from=39u to=40u
let vocm_step_pct = (cm1 - cm0) / 0.05 * 100
echo "vocm_step_pct = $&vocm_step_pct"

* gain, CM error and power-up time: benches/post_main.py
linearize VDD OUTP OUTN INP INN VOCM
wrdata main.dat VDD OUTP OUTN INP INN VOCM
.endc
.end
