* ============================================================================
* main.sp
* Whole amplifier from a supply ramp, then 20 kHz gain
* ============================================================================
.param vicm  = 0.2
.param tramp = 5u

* ---- supply: ramp over tramp, 1 us after t = 0 -------------------------------
Vdd VDD 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
Vss VSS 0 0

.include ip/hailin.spice
Xdut VDD VSS INP INN OUTP OUTN VOCM hailin

* ---- sources ------------------------------------------------------------------
* +/-0.12 V a side through 1 k into the 5 k Rg puts 0.4 Vppd at the pins (1.6 Vppd out)
VSP SP 0 DC {vicm} SIN({vicm}  0.12 20k 40u 0 0)
VSN SN 0 DC {vicm} SIN({vicm} -0.12 20k 40u 0 0)
RSP SP INP 1k
RSN SN INN 1k

* VOCM: 50 mV step at 20 us, back at 30 us
VOC VOCS 0 PWL(0 0.8 20u 0.8 20.002u 0.85 30u 0.85 30.002u 0.8)
ROC VOCS VOCM 1k

* ---- ADC sampling capacitors ------------------------------------------------
CLP OUTP VSS 2p
CLN OUTN VSS 2p

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VDD OUTP OUTN INP INN VOCM i(Vdd) i(VOC)
tran 20n 140u 0 50n

* idle supply current
let idd = -i(Vdd)
meas tran idd_a avg idd from=15u to=20u
let idd_ma = idd_a * 1e3
echo "idd_ma = $&idd_ma"

* VOCM pin current: a gate only
meas tran ivocm_a avg i(VOC) from=15u to=19.9u
let ivocm_na = abs(ivocm_a) * 1e9
echo "ivocm_na = $&ivocm_na"

* output CM step response
let vcm = (v(OUTP) + v(OUTN)) / 2
meas tran cm0 avg vcm from=18u to=20u
meas tran cm1 avg vcm from=29u to=30u
let vocm_step_pct = (cm1 - cm0) / 0.05 * 100
echo "vocm_step_pct = $&vocm_step_pct"

* gain, CM error and power-up time: benches/post_main.py
linearize VDD OUTP OUTN INP INN VOCM
wrdata main.dat VDD OUTP OUTN INP INN VOCM
.endc
.end
