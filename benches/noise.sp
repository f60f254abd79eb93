* noise: output noise of v(OUTP,OUTN), 100 Hz to 1 MHz, source resistors noisy
* Figures (post script benches/post_noise.py, from noise.dat and noise_op.dat):
*   noise_uv   = sqrt(integral of onoise_spectrum^2, 100 Hz..1 MHz), uV rms
*   dr_db      = 20 log10((1.6 Vppd / 2 / sqrt 2) / noise)
*   flicker_uv = the same integral over the sum of every device's 1/f
*                contribution (ngspice's per-source spectra, pts_per_summary 1)
*   white_uv   = sqrt(noise^2 - flicker^2): thermal and shot of all devices
* The integral is made once, in the post script (trapezoid on the density
* written here); ngspice's own onoise_total is not used.
* Operating point: .op (the post script fails the run unless the output common
* mode is within 20 mV of VOCM and both outputs lie inside the rails by 0.2 V, so
* a false operating point cannot give a noise figure). KLU breaks .noise:
* the sparse solver is set explicitly.
.param vicm = 0.2
.param lp = 0
Vdd VDD 0 {vdd}
Vss VSS 0 0
.include ip/hailin.spice
Xdut VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0
* one input source carries the AC (the noise analysis' input reference)
VSP SP 0 DC {vicm} AC 1
VSN SN 0 DC {vicm}
RSP SP INP 1k
RSN SN INN 1k
VOC VOCS 0 0.8
ROC VOCS VOCM 1k
CLP OUTP VSS 2p
CLN OUTN VSS 2p
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vdd_op = v(VDD)
let outp_op = v(OUTP)
let outn_op = v(OUTN)
let vocm_op = v(VOCM)
echo "vdd outp outn vocm" > noise_op.dat
echo "$&vdd_op $&outp_op $&outn_op $&vocm_op" >> noise_op.dat
noise v(OUTP,OUTN) VSP dec 20 100 1meg 1
setplot noise1
wrdata noise.dat all
.endc
.end
