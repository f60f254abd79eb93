* ============================================================================
* ol.sp
* Open-loop differential DC gain, network loading kept
* ============================================================================
* The five leaves are instantiated directly. The feedback network's output ends
* (FBP, FBN) are fed from OUTP/OUTN through 1 GH (DC path: loop closed, bias
* and CM as in the amplifier) and driven in AC through 1 F. A second hailin_fb
* copy (inputs through 1 kohm at vicm) loads the real outputs as the network does,
* through 1 F: a DC-coupled copy would draw a second network's current from
* stage 2 and read its gain about 7 % low.
* dc_gain_db = 20 log10 |v(OUTP,OUTN) / v(VIP,VIN)| at 1 Hz (gain10_db at 10 Hz).
.param vicm = 0.2
.param lp = 0
.param vdd = 1.8
VDD VDD 0 {vdd}
VSS VSS 0 0
VSP SP 0 {vicm}
VSN SN 0 {vicm}
RSP SP INP 1k
RSN SN INN 1k
RSP2 SP INP2 1k
RSN2 SN INN2 1k
VOC OC 0 0.8
ROC OC VOCM 1k
CLP OUTP 0 2p
CLN OUTN 0 2p
Xbias VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_bias
Xfb INP INN VIP VIN FBP FBN VSS hailin_fb
Xfc VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB hailin_fc
Xcs VDD VSS O1P O1N OUTP OUTN VBP PD hailin_cs
Xcmfb VDD VSS OUTP OUTN VOCM VCMFB VBP VBPC VBPT VBN VBNC VBNT LP PD hailin_cmfb
* mode pins: lower setting from {lp}, power-down off
BLP LP 0 V = {lp} * v(VDD)
VPD PD 0 0
* load copy of the network on the real outputs
Xfbl INP2 INN2 VLP VLN LOP LON VSS hailin_fb
CLOP OUTP LOP 1
CLON OUTN LON 1
* DC closes the loop through the inductors; AC drives the network ends
LFP OUTP FBP 1G
LFN OUTN FBN 1G
CFP FBP ACP 1
CFN FBN ACN 1
VACP ACP 0 dc 0 ac 0.5
VACN ACN 0 dc 0 ac 0.5 180
* At ss_cold with vicm 0.4 every stepping method failed the operating point,
* and ngspice's transient fallback is no answer through the 1 GH inductors.
* A hint at the loop's DC point lets the operating point converge.
.nodeset v(OUTP)=0.8 v(OUTN)=0.8 v(FBP)=0.8 v(FBN)=0.8 v(O1P)=0.78 v(O1N)=0.78
.control
set num_threads=1
save v(OUTP) v(OUTN) v(VIP) v(VIN)
ac dec 10 1 100
let a = (v(OUTP)-v(OUTN))/(v(VIP)-v(VIN))
let adb = db(a)
meas ac dc_gain_db find adb at=1
meas ac gain10_db find adb at=10
.endc
.end
