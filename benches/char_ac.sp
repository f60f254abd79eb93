* ============================================================================
* char_ac.sp
* Bandwidth, input impedance, rejection and noise density
* ============================================================================
* The closed amplifier at AC: the output noise at 20 kHz over the gain
* (input-referred, source resistors included); a differential source for
* the -3 dB bandwidth, the input impedance between INP and INN and the gain
* at 20 kHz; then the input CM alone (CMRR) and VDD alone (PSRR), each as
* the differential gain over the differential output it causes, at 20 kHz.
* The schematic is symmetric, so the rejection rows are read under mismatch.
.param vicm = 0.2
.param lp   = 0
.param vdd  = 1.8
.include ip/hailin.spice

* ---------------------------------------------------------------------------
* Supply, sources and load
* ---------------------------------------------------------------------------
VDD  VDD 0 dc {vdd} ac 0
VSS  VSS 0 0
VCMA CMA 0 dc {vicm} ac 0
VDP  SP  CMA dc 0 ac 0.5
VDN  SN  CMA dc 0 ac 0.5 180
RSP  SP  INP  1k
RSN  SN  INN  1k
VOC  OC  0 0.8
ROC  OC  VOCM 1k
CLP  OUTP 0 2p
CLN  OUTN 0 2p
X1   VDD VSS INP INN OUTP OUTN VOCM LP PD hailin
* mode pins: lower setting from {lp}, power-down off
BLP  LP 0 V = {lp} * v(VDD)
VPD  PD 0 0
.options sparse

.control
set num_threads=1
* Vectors live in their analysis' plot: each figure is kept as a variable.
* ---- noise at 20 kHz, first while the operating point is fresh ----
noise v(OUTP,OUTN) VDP dec 1 20k 20k
setplot noise1
let on20 = onoise_spectrum
set onoise = "$&on20"
* ---- differential: bandwidth, gain and input impedance ----
ac dec 40 1k 100meg
let vod  = v(OUTP) - v(OUTN)
let vodb = db(vod)
let zin  = abs((v(INP) - v(INN)) / ((v(SP) - v(INP)) / 1k))
meas ac gain_db find vodb at=1k
let g3 = gain_db - 3
meas ac fbw when vodb=g3 fall=1
meas ac zin20 find zin at=20k
let bw = fbw / 1e6
let zk = zin20 / 1e3
echo "bw_mhz = $&bw"
echo "zin_kohm = $&zk"
let vodm = abs(vod)
meas ac adm20 find vodm at=20k
set adm = "$&adm20"
let en = $onoise / $adm * 1e9
echo "noise_nv = $&en"
* ---- input common mode alone ----
alter @VDP[acmag] = 0
alter @VDN[acmag] = 0
alter @VCMA[acmag] = 1
ac lin 1 20k 20k
let acm = abs(v(OUTP) - v(OUTN))
let cmrr = 20 * log10($adm / acm)
echo "cmrr_db = $&cmrr"
* ---- supply alone ----
alter @VCMA[acmag] = 0
alter @VDD[acmag] = 1
ac lin 1 20k 20k
let aps = abs(v(OUTP) - v(OUTN))
let psrr = 20 * log10($adm / aps)
echo "psrr_db = $&psrr"
.endc
.end
