* main: the whole amplifier from a supply ramp -- idle current, a VOCM step, then gain at 20 kHz
* Figures: idd_ma (idle supply current, average 15-20 us), ivocm_na (|current into
* the VOCM pin|, average 15-19.9 us: the pin is a gate, no DC load), vocm_step_pct (output CM
* response to a 50 mV VOCM step at 20 us, read at 30 us, as % of 50 mV); the post
* script benches/post_main.py adds gain_err_pct (|gain/4 - 1| from the fundamentals of
* the last 20 kHz period, at the pins) and vocm_err_mv (|output CM - VOCM pin| over
* that period, while amplifying).
.param vicm = 0.2
.param tramp = 5u
* supply from 0: ramp over tramp, 1 us after t = 0
Vdd VDD 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
Vss VSS 0 0
.include ip/hailin.spice
Xdut VDD VSS INP INN OUTP OUTN VOCM hailin
* sources: vicm plus +/-0.12 V: through 1 k into Rg 5 k that puts 0.4 Vppd at the pins
* (1.6 Vppd out), 20 kHz from 40 us;
* 1 kohm per side
VSP SP 0 DC {vicm} SIN({vicm} 0.12 20k 40u 0 0)
VSN SN 0 DC {vicm} SIN({vicm} -0.12 20k 40u 0 0)
RSP SP INP 1k
RSN SN INN 1k
* VOCM 0.8 V through 1 kohm, a 50 mV step at 20 us (2 ns edges), back at 30 us
VOC VOCS 0 PWL(0 0.8 20u 0.8 20.002u 0.85 30u 0.85 30.002u 0.8)
ROC VOCS VOCM 1k
* the ADC's sampling capacitors
CLP OUTP VSS 2p
CLN OUTN VSS 2p
.options method=gear
.control
set wr_singlescale
set wr_vecnames
save OUTP OUTN INP INN VOCM i(Vdd) i(VOC)
tran 20n 140u 0 50n
let idd = -i(Vdd)
meas tran idd_a avg idd from=15u to=20u
let idd_ma = idd_a * 1e3
echo "idd_ma = $&idd_ma"
meas tran ivocm_a avg i(VOC) from=15u to=19.9u
let ivocm_na = abs(ivocm_a) * 1e9
echo "ivocm_na = $&ivocm_na"
let vcm = (v(OUTP) + v(OUTN)) / 2
meas tran cm0 avg vcm from=18u to=20u
meas tran cm1 avg vcm from=29u to=30u
let vocm_step_pct = (cm1 - cm0) / 0.05 * 100
echo "vocm_step_pct = $&vocm_step_pct"
linearize OUTP OUTN INP INN VOCM
wrdata main.dat OUTP OUTN INP INN VOCM
.endc
.end
