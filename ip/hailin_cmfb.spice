* ============================================================================
* hailin_cmfb.spice
* Common-mode feedback: direct error path plus integrating trim
* ============================================================================
* The VCMFB diode XD, copied 1:1 into the stage-1 CMFB sinks, and a load
* diode XDL take three feeds: the direct path (0.8 I(E2), the only one that
* carries the signal at the crossover), a bulk current with no signal, and a
* trim set by the integrator on G2, which drives the CM error to the
* integrator's own offset at DC. Its zero sits about a thirtieth of the CM
* crossover down. A wound-up trim gives at most its full current and comes
* back at 0.8 uA / 8 pF (0.1 V/us).
.subckt hailin_cmfb VDD VSS OUTP OUTN VOCM VCMFB VBP VBPC VBPT VBN VBNC VBNT LP PD

* ---- sense --------------------------------------------------------------------
* 4 units of 30 kohm a side (120 kohm): light load on the outputs
XRSP1 OUTP RP1  VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSP2 RP1  RP2  VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSP3 RP2  RP3  VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSP4 RP3  SNS  VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSN1 OUTN RN1  VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSN2 RN1  RN2  VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSN3 RN2  RN3  VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSN4 RN3  SNS  VSS sky130_fd_pr__res_high_po_1p41 L=123
* 1.5 pF across each sense resistor: SNS follows the outputs above the
* sense pole; 0.5 pF left a phase dip near the CM crossover (pm_cm 52 deg)
XCSP  OUTP SNS  sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCSN  OUTN SNS  sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4

* ---- error pair ------------------------------------------------------------------
* [cm_tail] share 0.04, gm/Id 19, L 4: 40 uA on VTL, 8 fingers of 28.8327 um (5 uA); low density for headroom at ss_cold (LR-3)
XET   CT   VTL  VSS  VSS sky130_fd_pr__nfet_01v8 W=230.662  L=4    nf=8  ad=37.627  as=37.627  pd=264.714  ps=264.714
* [cm_pair] share 0.02, gm/Id 21, L 1: 20 uA in weak inversion, gate on the sensed CM (DR-2)
XE1   D1   SNS  CT   VSS sky130_fd_pr__nfet_01v8 W=102.626  L=1 nf=9  ad=16.534 as=16.534 pd=119.829   ps=119.829
* [cm_pair] share 0.02, gm/Id 21, L 1: matched to XE1, gate on VOCM only
XE2   D2   VOCM CT   VSS sky130_fd_pr__nfet_01v8 W=102.626  L=1 nf=9  ad=16.534 as=16.534 pd=119.829   ps=119.829
* [cm_load] share 0.02, gm/Id 14, L 1: PMOS diode of E1, 5 fingers of 4 uA
XP1   D1   D1   VDD  VDD sky130_fd_pr__pfet_01v8 W=54.1845  L=1 nf=5  ad=9.428  as=9.428  pd=68.501  ps=68.501
* [cm_load] share 0.02, gm/Id 14, L 1: PMOS diode of E2, matched to XP1
XP2   D2   D2   VDD  VDD sky130_fd_pr__pfet_01v8 W=54.1845  L=1 nf=5  ad=9.428  as=9.428  pd=68.501  ps=68.501

* ---- paths into the VCMFB diode ----------------------------------------------------
* [cm_mirror] share 0.016, gm/Id 14, L 1: direct path, 0.8 I(E2); sets the CM crossover
XP2A  VCMFB D2  VDD  VDD sky130_fd_pr__pfet_01v8 W=43.3476  L=1 nf=4  ad=7.857  as=7.857  pd=57.084  ps=57.084
* [cm_bulk] share 0.005, gm/Id 19, L 4: one CMFB-tail finger on VBNT, 5 uA into the bulk diode
XBN   BP   VBNT VSS  VSS sky130_fd_pr__nfet_01v8 W=28.8327 L=4   nf=1  ad=8.361  as=8.361  pd=58.825 ps=58.825
* [cm_bulk] share 0.005, gm/Id 14, L 0.75: bulk diode, 5 uA; carries no CM signal
XBP   BP   BP   VDD  VDD sky130_fd_pr__pfet_01v8 W=8.21   L=0.75 nf=1  ad=2.381  as=2.381  pd=17.2   ps=17.2
* [cm_bulk] share 0.05, gm/Id 14, L 0.75: bulk, 10 fingers of XBP's (50 uA), kept off D1 and D2 so their poles stay high
XPB   VCMFB BP  VDD  VDD sky130_fd_pr__pfet_01v8 W=82.1   L=0.75 nf=10 ad=12.73  as=12.73  pd=94.0   ps=94.0
* [sink_cm] share 0.10, gm/Id 10, L 4: VCMFB diode, 20 fingers of the CMFB sinks' 4.1772 um (100 uA)
XD    XDX  VCMFB VSS VSS sky130_fd_pr__nfet_01v8 W=83.544  L=4    nf=20 ad=12.72  as=12.72  pd=99.901 ps=99.901
* [cm_dcasc] share 0, gm/Id 15, L 0.75: cascode on VKC, holds XDX at the sinks' 4 I0 R
XDC   VCMFB VKC XDX  VSS sky130_fd_pr__nfet_01v8 W=47.84  L=0.75 nf=8  ad=7.805  as=7.805  pd=58.18  ps=58.18

* ---- load diode on VCMFB --------------------------------------------------------
* The sink gates at L 4 put about 6 pF on VCMFB; against XD alone that pole sat
* near 25 MHz and left pm_cm at 49 deg at ff_hot. A second diode lowers the
* node's impedance: the pole rises and the CM crossover falls, each by about
* 1.5.
* [cm_dload] share 0.045, gm/Id 10, L 4: 10 sink fingers (4.1772 um) as a diode, a third of the node current; mirrors into nothing
XDL   VCMFB VCMFB VSS VSS sky130_fd_pr__nfet_01v8 W=41.772  L=4    nf=10 ad=6.662  as=6.662  pd=52.329 ps=52.329
* [cm_dload] share 0.025, gm/Id 14, L 0.75: more bulk, 5 fingers of XBP's (25 uA); 50 uA left the trim 19 uA of downward range, too little for 1 sample in 300
XPL   VCMFB BP  VDD  VDD sky130_fd_pr__pfet_01v8 W=41.05  L=0.75 nf=5  ad=7.143  as=7.143  pd=52.74  ps=52.74

* ---- VTL: the error-pair tail line, replica at CT ------------------------------------
* A tail finger at VBNT's 0.6 V carried 4-7 % more than the tail at CT's 0.14-0.24 V;
* VOCM is here, so an error-pair copy on it holds the replica's drain where CT sits.
* [cm_bulk] share 0.005, gm/Id 14, L 0.75: one XBP finger, 5 uA into the line
XTP   VTL  BP   VDD  VDD sky130_fd_pr__pfet_01v8 W=8.21   L=0.75 nf=1  ad=2.381  as=2.381  pd=17.2   ps=17.2
* [cm_pair] share 0, gm/Id 21, L 1: error-pair copy at its density (5 uA), gate on VOCM only: holds CTR at CT
XEC   VTL  VOCM CTR  VSS sky130_fd_pr__nfet_01v8 W=25.6596  L=1 nf=2  ad=5.581  as=5.581  pd=40.229  ps=40.229
* [cm_tail] share 0, gm/Id 19, L 4: one tail finger (28.8327 um, 5 uA) at CT's voltage; XET is 8 of it
XTL   CTR  VTL  VSS  VSS sky130_fd_pr__nfet_01v8 W=28.8327   L=4    nf=1  ad=8.361  as=8.361  pd=58.825  ps=58.825

* ---- VKC: the NMOS cascode line, rebuilt here ----------------------------------------
* XD alone sat at 0.75 V against the sinks' 0.29 V, 3 % off by channel-length
* modulation; hailin_cmfb has no VBNC pin, so the line is made again from
* the bias block's own recipe (4 units of its core resistor).
* [cm_dcasc] share 0.005, gm/Id 14, L 0.75: one XBP finger, 5 uA into the line
XKP   VKC  BP   VDD  VDD sky130_fd_pr__pfet_01v8 W=8.21   L=0.75 nf=1  ad=2.381  as=2.381  pd=17.2   ps=17.2
* [cm_dcasc] share 0, gm/Id 15, L 0.75: cascode replica diode, XDC's density
XKC   VKC  VKC  KS   VSS sky130_fd_pr__nfet_01v8 W=2.392  L=0.75 nf=1  ad=0.694  as=0.694  pd=5.96   ps=5.96
XRK1  KS   RK1  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRK2  RK1  RK2  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRK3  RK2  RK3  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRK4  RK3  VSS  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2

* ---- integrator ---------------------------------------------------------------------
* [cm_int_tail] share 0.0008, gm/Id 19, L 4: 0.8 uA on VBNT (0.16 of a tail finger), sets the integrator's gm
XIT   CI   VBNT VSS  VSS sky130_fd_pr__nfet_01v8 W=4.613  L=4    nf=1  ad=1.338  as=1.338  pd=10.39  ps=10.39
* [cm_int_pair] share 0.0004, gm/Id 25, L 2: 0.4 uA, deep weak inversion; small gate on SNS, its offset is the loop's
XI1   NI   SNS  CI   VSS sky130_fd_pr__nfet_01v8 W=8      L=2    nf=2  ad=1.16   as=1.16   pd=10.9   ps=10.9
* [cm_int_pair] share 0.0004, gm/Id 25, L 2: matched to XI1, gate on VOCM only
XI2   G2   VOCM CI   VSS sky130_fd_pr__nfet_01v8 W=8      L=2    nf=2  ad=1.16   as=1.16   pd=10.9   ps=10.9
* [cm_int_load] share 0.0004, gm/Id 12, L 4: mirror diode, 2 fingers of 2.35 um, low gm/Id for offset
XIL1  NI   NI   VDD  VDD sky130_fd_pr__pfet_01v8 W=4.7    L=4    nf=2  ad=0.682  as=0.682  pd=6.13   ps=6.13
* [cm_int_load] share 0.0004, gm/Id 12, L 4: mirror output onto G2, matched to XIL1
XIL2  G2   NI   VDD  VDD sky130_fd_pr__pfet_01v8 W=4.7    L=4    nf=2  ad=0.682  as=0.682  pd=6.13   ps=6.13
* [cm_trim] share 0.012, gm/Id 12, L 4: trim, 60 mirror fingers (12 uA); G2 rests at the mirror's own gate voltage
XTR   VCMFB G2  VDD  VDD sky130_fd_pr__pfet_01v8 W=141    L=4    nf=60 ad=20.45  as=20.45  pd=163.3  ps=163.3
* integrating capacitor, 8 pF split 2:3 between VDD and VSS: G2 starts a
* supply ramp near 0.4 VDD, close to where it rests, not at a rail (a 0.8 uA
* integrator slewing from VDD took ~20 us at ss_cold)
XCIP  G2   VDD  sky130_fd_pr__cap_mim_m3_1 W=40   L=40
XCIN  G2   VSS  sky130_fd_pr__cap_mim_m3_1 W=49   L=49

* ---- estimated wire loads until drawn ------------------------------------------------
CWS   SNS  VSS 10f
CWD1  D1   VSS 10f
CWD2  D2   VSS 10f
CWBP  BP   VSS 5f
CWX   XDX  VSS 5f
CWK   VKC  VSS 5f
CWKS  KS   VSS 5f
CWV   VCMFB VSS 20f
CWT   CT   VSS 10f
CWTL  VTL  VSS 5f
CWCR  CTR  VSS 5f
CWCI  CI   VSS 5f
CWNI  NI   VSS 5f
CWG   G2   VSS 10f
.ends hailin_cmfb
