* ============================================================================
* thd.sp
* Closed-loop THD at 20 kHz, 1.6 Vppd output
* ============================================================================
* The source amplitude is set at each corner from a replica of the feedback
* network, so the output is 1.60 Vppd whatever the resistor corner. The
* differential gain from the source is Rf / (Rg + 1 k), Rf / Rg is 4 from
* like units, and the replica reads Rg: each source swings
* vpin (Rg + 1 k) / Rg, which puts +/-vpin on each pin. The sine starts at
* tdel, once the bias has settled; benches/post_thd.py takes the last 2 of
* 3 periods (tstop = tdel + 3 periods).
* The deck tightens reltol from 1e-4 to 1e-5, with tight vntol and abstol,
* for a -100 dBc floor. tmax is a parameter so that convergence can be shown
* by halving it.

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param vicm = 0.2
.param lp   = 0
.param vpin = 0.1
.param tdel = 10u
.param f0   = 20k
.param tmax = 20n
.param tstop = 160u

* ---------------------------------------------------------------------------
* Supply and amplifier
* ---------------------------------------------------------------------------
Vdd VDD 0 {vdd}
Vss VSS 0 0
.include ip/hailin.spice
Xdut VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0

* ---------------------------------------------------------------------------
* Rg replica
* ---------------------------------------------------------------------------
* A second network with every pin but INP grounded: the 0.1 V source then
* carries 0.1 V / Rg alone, at this corner's sheet resistance and temperature.
XREP RGREP 0 0 0 0 0 0 hailin_fb
VREP RGREP 0 0.1

* ---------------------------------------------------------------------------
* Sources, 1 kohm a side, and load
* ---------------------------------------------------------------------------
BSP SP 0 V = {vicm} + {vpin} * (1 + 1k * (-i(VREP)) / 0.1) * sin(2 * pi * {f0} * (time - {tdel})) * u(time - {tdel})
BSN SN 0 V = {vicm} - {vpin} * (1 + 1k * (-i(VREP)) / 0.1) * sin(2 * pi * {f0} * (time - {tdel})) * u(time - {tdel})
RSP SP   INP  1k
RSN SN   INN  1k
VOC VOCS 0    0.8
ROC VOCS VOCM 1k
CLP OUTP VSS  2p
CLN OUTN VSS  2p

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.tran {tmax} {tstop} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUTP OUTN i(VREP)
run
let vod = v(OUTP) - v(OUTN)
let rg_kohm = 0.1 / (-i(VREP)[0]) / 1k
echo "rg_kohm = $&rg_kohm"
wrdata thd.dat vod
.endc
.end
