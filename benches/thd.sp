* thd: closed-loop THD of OUTP - OUTN at 20 kHz, 1.6 Vppd output
* Figure (post script benches/post_thd.py, from thd.dat): thd_dbc = harmonics 2..9
* of the last 2 whole periods over the fundamental; also out_vppd (2 x the
* fundamental of OUTP - OUTN) and period_change_dbc (largest change between the
* last period and the one before, over the fundamental: a settling check).
* Supply steady from t = 0; the sine starts at {tdel} (bias settled), then 3
* periods run and the last 2 are measured. Each source swings +/-{vsig} around
* {vicm} through 1 kohm: with Rg = 5 kohm the pins see +/-0.1 V a side (0.4 Vppd),
* so the output is 1.6 Vppd at gain 4 (post_thd prints the actual out_vppd).
* Step: tmax 20 ns (2500 points a period), gear; reltol from the signoff
* configuration (1e-4), tightened here to 1e-5 with tight vntol/abstol for the
* -100 dBc floor.
.param vicm = 0.2
.param vsig = 0.12
.param tdel = 10u
.param f0 = 20k
Vdd VDD 0 {vdd}
Vss VSS 0 0
.include ip/hailin.spice
Xdut VDD VSS INP INN OUTP OUTN VOCM hailin
VSP SP 0 DC {vicm} SIN({vicm} {vsig} {f0} {tdel} 0 0)
VSN SN 0 DC {vicm} SIN({vicm} {-vsig} {f0} {tdel} 0 0)
RSP SP INP 1k
RSN SN INN 1k
VOC VOCS 0 0.8
ROC VOCS VOCM 1k
CLP OUTP VSS 2p
CLN OUTN VSS 2p
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUTP OUTN
tran 20n 160u 0 20n
let vod = v(OUTP) - v(OUTN)
wrdata thd.dat vod
.endc
.end
