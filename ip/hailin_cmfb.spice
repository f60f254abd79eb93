* ============================================================================
* hailin_cmfb.spice
* Common-mode feedback: direct error path plus integrating trim
* ============================================================================
* The VCMFB diode XD, copied 1:1 into the stage-1 CMFB sinks, and a load
* diode XDL take three feeds: the direct path (0.8 I(E2) in, 0.2 I(E1) out,
* the only one that carries the signal at the crossover), a bulk current with
* no signal, and a trim set by the integrator on G2, which drives the CM error
* to the integrator's own offset at DC. Its zero sits about a thirtieth of the CM
* crossover down. After an overload G2 can stand only inside a window made
* from trim replicas, and a boost moves it while the error pair is saturated.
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
* [cm_tail] share 0.04, gm/Id 19 (lower 21.2), L 4: 40 uA on VTL, 8 fingers of 28.8327 um (5 uA); low density for headroom at ss_cold (LR-3)
XET   CT   VTL  VSS  VSS sky130_fd_pr__nfet_01v8 W=230.662  L=4    nf=8  ad=37.627  as=37.627  pd=264.714  ps=264.714
* [cm_pair] share 0.02, gm/Id 21.9 (lower 22.8), L 1: 20 uA in weak inversion, gate on the sensed CM (DR-2)
XE1   D1   SNS  CT   VSS sky130_fd_pr__nfet_01v8 W=102.626  L=1 nf=9  ad=16.534 as=16.534 pd=119.829   ps=119.829
* [cm_pair] share 0.02, gm/Id 21.9 (lower 22.8), L 1: matched to XE1, gate on VOCM only
XE2   D2   VOCM CT   VSS sky130_fd_pr__nfet_01v8 W=102.626  L=1 nf=9  ad=16.534 as=16.534 pd=119.829   ps=119.829
* [cm_load] share 0.02, gm/Id 14.1 (lower 15.9), L 1: PMOS diode of E1, 5 fingers of 4 uA
XP1   D1   D1   VDD  VDD sky130_fd_pr__pfet_01v8 W=54.1845  L=1 nf=5  ad=9.428  as=9.428  pd=68.501  ps=68.501
* [cm_load] share 0.02, gm/Id 14.1 (lower 15.9), L 1: PMOS diode of E2, matched to XP1
XP2   D2   D2   VDD  VDD sky130_fd_pr__pfet_01v8 W=54.1845  L=1 nf=5  ad=9.428  as=9.428  pd=68.501  ps=68.501

* ---- paths into the VCMFB diode ----------------------------------------------------
* [cm_mirror] share 0.016, gm/Id 14.1 (lower 15.9), L 1: direct path, 0.8 I(E2); sets the CM crossover
XP2A  VCMFB D2  VDD  VDD sky130_fd_pr__pfet_01v8 W=43.3476  L=1 nf=4  ad=7.857  as=7.857  pd=57.084  ps=57.084
* Below VOCM 0.65 V at ss_cold the error pair's tail leaves saturation (CT
* near VSS): E2's current is then set by its gate alone and carries no CM
* signal, and the loop rang rail to rail at VOCM 0.6 V. A fifth of E1's
* current, taken out of the node, keeps a direct path there.
* [cm_e1_path] share 0.004, gm/Id 14.2 (lower 15.9), L 1: one XP1 finger, a fifth of E1's current
XSK1  SKD  D1   VDD  VDD sky130_fd_pr__pfet_01v8 W=10.8369 L=1  nf=1  ad=3.143  as=3.143  pd=22.25  ps=22.25
* [cm_e1_path] share 0.004, gm/Id 13.5 (lower 16.4), L 1: its NMOS diode
XSK2  SKD  SKD  VSS  VSS sky130_fd_pr__nfet_01v8 W=2      L=1    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* [cm_e1_path] share 0.004, gm/Id 13.5 (lower 16.4), L 1: takes it out of VCMFB, matched to XSK2
XSK3  VCMFB SKD VSS  VSS sky130_fd_pr__nfet_01v8 W=2      L=1    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* [cm_bulk] share 0.005, gm/Id 19 (lower 21.2), L 4: one CMFB-tail finger on VBNT, 5 uA into BP for the error-pair tail line
XBN   BP   VBNT VSS  VSS sky130_fd_pr__nfet_01v8 W=28.8327 L=4   nf=1  ad=8.361  as=8.361  pd=58.825 ps=58.825
* [cm_bulk] share 0.005, gm/Id 13.4 (lower 15.4), L 0.75: BP diode, 5 uA; carries no CM signal
XBP   BP   BP   VDD  VDD sky130_fd_pr__pfet_01v8 W=8.21   L=0.75 nf=1  ad=2.381  as=2.381  pd=17.2   ps=17.2

* ---- bulk: a sixth of the node's need, from the stage's own lines -----------------
* The CMFB sinks carry fold source + tail/2 - fixed sink a side, and the node
* carries 1.5 times that (XD and XDL). Six fold-source fingers, seven tail
* fingers and five sink fingers, each under its stage's cascode line, give a
* sixth of it, so the bulk follows each line's own error.
* [bulk_rep] share 0.03, gm/Id 10 (lower 12.7), L 2: 6 fold-source fingers (8.8376 um, 5 uA) on VBP
XQF   QP   VBP  VDD  VDD sky130_fd_pr__pfet_01v8 W=53.0256 L=2   nf=6  ad=9.015  as=9.015  pd=64.3   ps=64.3
* [bulk_rep] share 0.0175, gm/Id 14 (lower 15.9), L 2: 7 tail fingers (12.643 um, 2.5 uA) on VBPT
XQT   QP   VBPT VDD  VDD sky130_fd_pr__pfet_01v8 W=88.501 L=2    nf=7  ad=14.68  as=14.68  pd=104.2  ps=104.2
* [bulk_rep] share 0, gm/Id 14.8 (lower 16.3), L 1: cascode on VBPC, holds QP where the fold sources' drains sit
XQPC  QS   VBPC QP   VDD sky130_fd_pr__pfet_01v8 W=160    L=1    nf=16 ad=24.65  as=24.65  pd=176.7  ps=176.7
* [bulk_rep] share 0.025, gm/Id 10 (lower 13.5), L 4: 5 sink fingers (4.1772 um, 5 uA) on VBN
XQS   QN   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=20.886 L=4    nf=5  ad=3.63   as=3.63   pd=27.4   ps=27.4
* [bulk_rep] share 0, gm/Id 14.5 (lower 17.5), L 1: cascode on VBNC, holds QN where the sinks' drains sit
XQNC  QS   VBNC QN   VSS sky130_fd_pr__nfet_01v8 W=13.6   L=1    nf=2  ad=3.944  as=3.944  pd=28.3   ps=28.3
* [bulk_mirror] share 0.0225, gm/Id 10.5 (lower 14), L 4: takes the difference, 22.5 uA, 5 sink fingers as a diode
XQD   QS   QS   VSS  VSS sky130_fd_pr__nfet_01v8 W=20.886 L=4    nf=5  ad=3.63   as=3.63   pd=27.4   ps=27.4
* [bulk_mirror] share 0.0225, gm/Id 10.5 (lower 14), L 4: copies it into BQ, matched to XQD
XQM   BQ   QS   VSS  VSS sky130_fd_pr__nfet_01v8 W=20.886 L=4    nf=5  ad=3.63   as=3.63   pd=27.4   ps=27.4
* [bulk_mirror] share 0, gm/Id 13.7 (lower 15.7), L 0.75: BQ diode, 5 of XBP's fingers; XPB and XPL are 13, so the bulk is 0.43 of the node
XBQ   BQ   BQ   VDD  VDD sky130_fd_pr__pfet_01v8 W=41.05  L=0.75 nf=5  ad=7.143  as=7.143  pd=52.74  ps=52.74
* [cm_bulk] share 0.045, gm/Id 13.7 (lower 15.7), L 0.75: bulk, 10 fingers on BQ (45 uA), kept off D1 and D2 so their poles stay high
XPB   VCMFB BQ  VDD  VDD sky130_fd_pr__pfet_01v8 W=82.1   L=0.75 nf=10 ad=12.73  as=12.73  pd=94.0   ps=94.0
* [sink_cm] share 0.10, gm/Id 10.5 (lower 14), L 4: VCMFB diode, 20 fingers of the CMFB sinks' 4.1772 um (100 uA)
XD    XDX  VCMFB VSS VSS sky130_fd_pr__nfet_01v8 W=83.544  L=4    nf=20 ad=12.72  as=12.72  pd=99.901 ps=99.901
* [cm_dcasc] share 0, gm/Id 15.6 (lower 18.4), L 0.75: cascode on VBNC, holds XDX where the sinks' drains sit
XDC   VCMFB VBNC XDX VSS sky130_fd_pr__nfet_01v8 W=47.84  L=0.75 nf=8  ad=7.805  as=7.805  pd=58.18  ps=58.18

* ---- load diode on VCMFB --------------------------------------------------------
* The sink gates at L 4 put about 6 pF on VCMFB; against XD alone that pole sat
* near 25 MHz and left pm_cm at 49 deg at ff_hot. A second diode lowers the
* node's impedance: the pole rises and the CM crossover falls, each by about
* 1.5.
* [cm_dload] share 0.045, gm/Id 10.5 (lower 14), L 4: 10 sink fingers (4.1772 um) as a diode, a third of the node current; mirrors into nothing
XDL   VCMFB VCMFB VSS VSS sky130_fd_pr__nfet_01v8 W=41.772  L=4    nf=10 ad=6.662  as=6.662  pd=52.329 ps=52.329
* [cm_dload] share 0.018, gm/Id 13.9 (lower 15.7), L 0.75: more bulk, 4 fingers on BQ (18 uA), one of them for the E1 path's 4 uA
XPL   VCMFB BQ  VDD  VDD sky130_fd_pr__pfet_01v8 W=32.84  L=0.75 nf=4  ad=6.35   as=6.35   pd=45.5   ps=45.5

* ---- VTL: the error-pair tail line, replica at CT ------------------------------------
* A tail finger at VBNT's 0.6 V carried 4-7 % more than the tail at CT's 0.14-0.24 V;
* VOCM is here, so an error-pair copy on it holds the replica's drain where CT sits.
* [cm_bulk] share 0.005, gm/Id 13.4 (lower 15.4), L 0.75: one XBP finger, 5 uA into the line
XTP   VTL  BP   VDD  VDD sky130_fd_pr__pfet_01v8 W=8.21   L=0.75 nf=1  ad=2.381  as=2.381  pd=17.2   ps=17.2
* [cm_pair] share 0, gm/Id 21.9 (lower 22.8), L 1: error-pair copy at its density (5 uA), gate on VOCM only: holds CTR at CT
XEC   VTL  VOCM CTR  VSS sky130_fd_pr__nfet_01v8 W=25.6596  L=1 nf=2  ad=5.581  as=5.581  pd=40.229  ps=40.229
* [cm_tail] share 0, gm/Id 19 (lower 21.2), L 4: one tail finger (28.8327 um, 5 uA) at CT's voltage; XET is 8 of it
XTL   CTR  VTL  VSS  VSS sky130_fd_pr__nfet_01v8 W=28.8327   L=4    nf=1  ad=8.361  as=8.361  pd=58.825  ps=58.825

* ---- integrator ---------------------------------------------------------------------
* Two pairs in parallel take SNS from VSS to VDD, the NMOS pair down to VSS,
* the PMOS pair up to VDD, each into G2 with the same sign: SNS above VOCM
* charges G2, which lowers the output CM. The NMOS pair folds both halves
* through diodes, so its source may rise past G2 (0.33 V at ss_cold): with
* XI2's drain on G2 the output CM stopped following VOCM above 0.95 V there.
* [cm_int_tail] share 0.00065, gm/Id 19.2 (lower 21.3), L 4: 0.65 uA on VBNT (0.146 of a tail finger), most of the integrator's gm
XIT   CI   VBNT VSS  VSS sky130_fd_pr__nfet_01v8 W=4.2    L=4    nf=1  ad=1.218  as=1.218  pd=9.58   ps=9.58
* [cm_int_pair] share 0.00032, gm/Id 23.7 (lower 24.4), L 2: deep weak inversion; small gate on SNS, its offset is the loop's
XI1   NI   SNS  CI   VSS sky130_fd_pr__nfet_01v8 W=8      L=2    nf=2  ad=1.16   as=1.16   pd=10.9   ps=10.9
* [cm_int_pair] share 0.00032, gm/Id 23.7 (lower 24.4), L 2: matched to XI1, gate on VOCM only
XI2   NK   VOCM CI   VSS sky130_fd_pr__nfet_01v8 W=8      L=2    nf=2  ad=1.16   as=1.16   pd=10.9   ps=10.9
* [cm_int_load] share 0.00032, gm/Id 14.8 (lower 16.2), L 4: diode of XI1, 2 fingers of 2.35 um, low gm/Id for offset
XIL1  NI   NI   VDD  VDD sky130_fd_pr__pfet_01v8 W=4.7    L=4    nf=2  ad=0.682  as=0.682  pd=6.13   ps=6.13
* [cm_int_load] share 0.00032, gm/Id 14.8 (lower 16.2), L 4: pushes XI1's current into G2, matched to XIL1
XIL2  G2   NI   VDD  VDD sky130_fd_pr__pfet_01v8 W=4.7    L=4    nf=2  ad=0.682  as=0.682  pd=6.13   ps=6.13
* [cm_int_load] share 0.00032, gm/Id 14.8 (lower 16.2), L 4: diode of XI2, matched to XIL1
XIK1  NK   NK   VDD  VDD sky130_fd_pr__pfet_01v8 W=4.7    L=4    nf=2  ad=0.682  as=0.682  pd=6.13   ps=6.13
* [cm_int_load] share 0.00032, gm/Id 14.8 (lower 16.2), L 4: copies XI2's current into NM, matched to XIL1
XIK2  NM   NK   VDD  VDD sky130_fd_pr__pfet_01v8 W=4.7    L=4    nf=2  ad=0.682  as=0.682  pd=6.13   ps=6.13
* [cm_int_load] share 0.00032, gm/Id 15.6 (lower 18.4), L 4: NMOS diode of that copy, long for offset
XIM1  NM   NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=1      L=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* [cm_int_load] share 0.00032, gm/Id 15.6 (lower 18.4), L 4: pulls XI2's current from G2, matched to XIM1
XIM2  G2   NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=1      L=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* [cm_int_tail] share 0.00017, gm/Id 7.8 (lower 10.6), L 4: no-headroom, in triode at VOCM 0.8 V (its pair needs about 0.9 V of Vsg), 0.17 uA on VBPT once SNS falls; a stage-1 tail finger's width over 12.5 at twice its L
XJT   CJ   VBPT VDD  VDD sky130_fd_pr__pfet_01v8 W=1.0114 L=4    nf=1  ad=0.293  as=0.293  pd=2.86   ps=2.86
* [cm_int_pair] share 0.00008, gm/Id 17.5 (lower 17.5), L 2: weak inversion, body at its source for headroom; gate on SNS
XJ1   NJ   SNS  CJ   CJ  sky130_fd_pr__pfet_01v8 W=8      L=2    nf=2  ad=1.16   as=1.16   pd=10.9   ps=10.9
* [cm_int_pair] share 0.00008, gm/Id 17.5 (lower 17.5), L 2: matched to XJ1, gate on VOCM only, drain straight onto G2
XJ2   G2   VOCM CJ   CJ  sky130_fd_pr__pfet_01v8 W=8      L=2    nf=2  ad=1.16   as=1.16   pd=10.9   ps=10.9
* [cm_int_load] share 0.00008, gm/Id 20.5 (lower 21.2), L 4: NMOS diode of XJ1, XIM1's size at a quarter of its current
XJM1  NJ   NJ   VSS  VSS sky130_fd_pr__nfet_01v8 W=1      L=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* [cm_int_load] share 0.00008, gm/Id 20.5 (lower 21.2), L 4: pulls XJ1's current from G2, matched to XJM1
XJM2  G2   NJ   VSS  VSS sky130_fd_pr__nfet_01v8 W=1      L=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* [cm_trim] share 0.03, gm/Id 8.5 (lower: cut), L 4: trim half A, 30 fingers, 30 uA at rest; cut in the lower setting and in power-down
XTRA  TDA   G2  VDD  VDD sky130_fd_pr__pfet_01v8 W=70.5   L=4    nf=30 ad=10.904 as=10.904 pd=84.48  ps=84.48
* [cm_trim] share 0.03, gm/Id 8.5 (lower 8.5), L 4: trim half B, matched to XTRA, 30 uA in both settings; cut in power-down
XTRB  TDB   G2  VDD  VDD sky130_fd_pr__pfet_01v8 W=70.5   L=4    nf=30 ad=10.904 as=10.904 pd=84.48  ps=84.48
* With its gate at VSS a drain switch works as a cascode: its source sits
* |Vtp| above VSS (1.15 V at ss_cold), which leaves the trim 0.45 V.
* [trim_switch] share 0, gm/Id -, L 0.5: no-headroom, a switch, half A's drain switch, open while TSA is high
XSA   VCMFB TSA TDA  TDA sky130_fd_pr__pfet_01v8 W=20    L=0.5  nf=4  ad=4.35  as=4.35  pd=31.5   ps=31.5
* [trim_switch] share 0, gm/Id -, L 0.5: no-headroom, a switch, half B's drain switch, open while PDS is high
XSB   VCMFB PDS TDB  TDB sky130_fd_pr__pfet_01v8 W=20    L=0.5  nf=4  ad=4.35  as=4.35  pd=31.5   ps=31.5
* integrating capacitor, 8 pF split 2:3 between VDD and VSS: G2 starts a
* supply ramp near 0.4 VDD, close to where it rests, not at a rail (a 0.8 uA
* integrator slewing from VDD took ~20 us at ss_cold)
XCIP  G2   VDD  sky130_fd_pr__cap_mim_m3_1 W=40   L=40
XCIN  G2   VSS  sky130_fd_pr__cap_mim_m3_1 W=49   L=49

* ---- trim window: G2 clamped between replicas ------------------------------------------
* Each edge compares trim fingers on G2 with I0, copied from the VBNC branch
* (its replica diode on 4 units of the core resistor), which the lower setting
* leaves alone: the trim runs on half its fingers there, so its current per
* finger, and with it G2, stay put. The clamps draw nothing at rest.
* [window_ref] share 0.005, gm/Id 15.1 (lower 15.1), L 1: no-headroom, a comparator resting at a rail, I0 sink for the low edge, the VBNC replica diode's size
XWLS  VL    VBNC WLS  VSS sky130_fd_pr__nfet_01v8 W=3.1074 L=1    nf=1  ad=0.901 as=0.901 pd=7.375  ps=7.375
XRWL1 WLS   RWL1 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRWL2 RWL1  RWL2 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRWL3 RWL2  RWL3 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRWL4 RWL3  VSS  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
* [window_rep] share 0, gm/Id 8.5 (lower 8.5), L 4: no-headroom, a comparator resting at a rail, 4 trim fingers on G2; VL rises once each carries I0/4
XWLR  VL    G2   VDD  VDD sky130_fd_pr__pfet_01v8 W=9.4    L=4    nf=4  ad=1.7   as=1.7   pd=13.7   ps=13.7
* [window_clamp] share 0, gm/Id -, L 0.5: pushes G2 up while VL is high
XWLF  VDD   VL   G2   VSS sky130_fd_pr__nfet_01v8 W=2      L=0.5  nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
* [window_ref] share 0.005, gm/Id 15.1 (lower 15.1), L 1: no-headroom, a comparator resting at a rail, I0 sink for the high edge
XWHS  VH    VBNC WHS  VSS sky130_fd_pr__nfet_01v8 W=3.1074 L=1    nf=1  ad=0.901 as=0.901 pd=7.375  ps=7.375
XRWH1 WHS   RWH1 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRWH2 RWH1  RWH2 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRWH3 RWH2  RWH3 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRWH4 RWH3  VSS  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
* [window_rep] share 0, gm/Id 8.5 (lower 8.5), L 4: no-headroom, a comparator resting at a rail, 6 trim fingers on G2; VH falls once each carries less than I0/6
XWHR  VH    G2   VDD  VDD sky130_fd_pr__pfet_01v8 W=14.1   L=4    nf=6  ad=2.39  as=2.39  pd=18.2   ps=18.2
* [window_clamp] share 0, gm/Id -, L 1: turns on as VH falls
XWHI  WHD   VH   VDD  VDD sky130_fd_pr__pfet_01v8 W=2      L=1    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
* [window_clamp] share 0, gm/Id -, L 1: diode of the high edge's pull-down
XWHD  WHD   WHD  VSS  VSS sky130_fd_pr__nfet_01v8 W=1      L=1    nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
* [window_clamp] share 0, gm/Id -, L 1: pulls G2 down, 4 times XWHD
XWHO  G2    WHD  VSS  VSS sky130_fd_pr__nfet_01v8 W=4      L=1    nf=2  ad=0.87  as=0.87  pd=6.58   ps=6.58

* ---- slew boost: acts while the error pair is saturated --------------------------------
* Each comparator weighs a copy of E2's current against a copy of E1's, so
* its threshold is a share of whatever the tail carries: at a low VOCM the
* tail starves and a threshold on VTL tripped the boost at balance. The up
* side trips once E2 falls below a quarter of the pair (3 I2 < I1), the down
* side once it passes three quarters (I2 > 3 I1), about +-40 mV of CM error;
* beyond that the excess, a tenth of the tail at most, moves G2.
* [boost_sense] share 0.002, gm/Id 13.8 (lower 15.6), L 1: a tenth of E1's current, the reference of both sides
XBS1  BS    D1   VDD  VDD sky130_fd_pr__pfet_01v8 W=5.4184 L=1    nf=1  ad=1.571 as=1.571 pd=11.417 ps=11.417
* [boost_ref] share 0.002, gm/Id 13.2 (lower 16.3), L 2: diode of the E1 copy
XBS2  BS    BS   VSS  VSS sky130_fd_pr__nfet_01v8 W=2      L=2    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
* [boost_sense] share 0.002, gm/Id 9.7 (lower 11.6), L 1: no-headroom, a comparator resting at a rail, three tenths of E2's current, for the upward boost
XBU1  BU    D2   VDD  VDD sky130_fd_pr__pfet_01v8 W=16.2552 L=1   nf=3  ad=3.143 as=3.143 pd=22.834 ps=22.834
* [boost_ref] share 0.002, gm/Id 12.9 (lower 15.9), L 2: no-headroom, a comparator resting at a rail, sinks the E1 copy from BU, matched to XBS2
XBU2  BU    BS   VSS  VSS sky130_fd_pr__nfet_01v8 W=2      L=2    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
* [boost_out] share 0, gm/Id -, L 2: supplies the deficit once E2 falls below a quarter
XBU3  BU    BU   VDD  VDD sky130_fd_pr__pfet_01v8 W=2      L=2    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
* [boost_out] share 0, gm/Id -, L 2: copies XBU3 into G2
XBU4  G2    BU   VDD  VDD sky130_fd_pr__pfet_01v8 W=2      L=2    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
* [boost_sense] share 0.002, gm/Id 13.7 (lower 15.6), L 1: no-headroom, a comparator resting at a rail, a tenth of E2's current, for the downward boost
XBD1  BD    D2   VDD  VDD sky130_fd_pr__pfet_01v8 W=5.4184 L=1    nf=1  ad=1.571 as=1.571 pd=11.417 ps=11.417
* [boost_ref] share 0.002, gm/Id 9 (lower 11.7), L 2: no-headroom, a comparator resting at a rail, sinks up to three times the E1 copy from BD, 3 of XBS2
XBD2  BD    BS   VSS  VSS sky130_fd_pr__nfet_01v8 W=6      L=2    nf=3  ad=0.58  as=0.58  pd=4.58   ps=4.58
* [boost_out] share 0, gm/Id -, L 2: takes the excess once E2 passes three quarters
XBD3  BD    BD   VSS  VSS sky130_fd_pr__nfet_01v8 W=2      L=2    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
* [boost_out] share 0, gm/Id -, L 2: copies XBD3 out of G2
XBD4  G2    BD   VSS  VSS sky130_fd_pr__nfet_01v8 W=2      L=2    nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58

* ---- modes: switch gates ----------------------------------------------------------
* The trim switch gates ramp through a slow inverter into 1 pF (about 2 us),
* the recipe of the bias lines' switches, so the trim half and the lines move
* together. TSA is high in the lower setting or power-down, PDS in power-down;
* PDS also closes the VCMFB clamp early and opens it late. Each L 20
* pull-down is two of L 10 in series: one L 20 device stopped the supply
* ramp's first operating point at ss_cold.
* [mode_logic] share 0, gm/Id -, L 0.5: NOR of LP and PD, pull-ups in series
XNA1  NAP   LP   VDD  VDD sky130_fd_pr__pfet_01v8 W=1.68  L=0.5  nf=1  ad=0.487 as=0.487 pd=3.94   ps=3.94
* [mode_logic] share 0, gm/Id -, L 0.5: NOR pull-up, second in series
XNA2  NA    PD   NAP  VDD sky130_fd_pr__pfet_01v8 W=1.68  L=0.5  nf=1  ad=0.487 as=0.487 pd=3.94   ps=3.94
* [mode_logic] share 0, gm/Id -, L 0.5: NOR pull-down on LP
XNA3  NA    LP   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=0.5  nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
* [mode_logic] share 0, gm/Id -, L 0.5: NOR pull-down on PD
XNA4  NA    PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=0.5  nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
* [mode_slow] share 0, gm/Id -, L 10: slow pull-up of TSA, about 2 us into 1 pF
XTA1  TSA   NA   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42  L=10   nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
* [mode_slow] share 0, gm/Id -, L 10: slow pull-down of TSA, upper of two in series (L 20 in all)
XTA2  TSA   NA   TAM  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=10   nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
* [mode_slow] share 0, gm/Id -, L 10: lower of the two
XTA3  TAM   NA   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=10   nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
XCTA  TSA   VSS  sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
* [mode_logic] share 0, gm/Id -, L 0.5: inverter, PDB low in power-down
XPB1  PDB   PD   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84  L=0.5  nf=1  ad=0.244 as=0.244 pd=2.26   ps=2.26
* [mode_logic] share 0, gm/Id -, L 0.5: inverter pull-down
XPB2  PDB   PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=0.5  nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
* [mode_logic] share 0, gm/Id -, L 0.5: inverter, PDT high in power-down
XPT1  PDT   PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84  L=0.5  nf=1  ad=0.244 as=0.244 pd=2.26   ps=2.26
* [mode_logic] share 0, gm/Id -, L 0.5: inverter pull-down
XPT2  PDT   PDB  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=0.5  nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
* [mode_slow] share 0, gm/Id -, L 10: slow pull-up of PDS
XSD1  PDS   PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42  L=10   nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
* [mode_slow] share 0, gm/Id -, L 10: slow pull-down of PDS, upper of two in series (L 20 in all)
XSD2  PDS   PDB  SDM  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=10   nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
* [mode_slow] share 0, gm/Id -, L 10: lower of the two
XSD3  SDM   PDB  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=10   nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
XCSD  PDS   VSS  sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
* [mode_logic] share 0, gm/Id -, L 0.5: inverter, PDSB low until PDS has fallen on wake-up
XPS1  PDSB  PDS  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84  L=0.5  nf=1  ad=0.244 as=0.244 pd=2.26   ps=2.26
* [mode_logic] share 0, gm/Id -, L 0.5: inverter pull-down
XPS2  PDSB  PDS  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=0.5  nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42

* ---- power-down clamps ---------------------------------------------------------------
* The lines are clamped in the bias block; these hold the nodes that the lines
* leave floating here. G2 is left alone: it keeps its charge for the wake-up.
* [pd_clamp] share 0, gm/Id -, L 0.5: VCMFB to VSS, on above PDS's threshold, so it lets go late
XKV   VCMFB PDS  VSS  VSS sky130_fd_pr__nfet_01v8 W=2     L=0.5  nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
* [pd_clamp] share 0, gm/Id -, L 0.5: bulk line BP to VDD
XKB   BP    PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=1     L=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
* [pd_clamp] share 0, gm/Id -, L 0.5: bulk line BQ to VDD
XKQ   BQ    PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=1     L=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
* [pd_clamp] share 0, gm/Id -, L 0.5: error-pair tail line VTL to VSS
XKT   VTL   PDT  VSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
* The window and the boost stay off until PDS has fallen, after the lines.
* [pd_clamp] share 0, gm/Id -, L 0.5: low-edge comparator VL to VSS
XKL   VL    PDS  VSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
* [pd_clamp] share 0, gm/Id -, L 0.5: high-edge comparator VH to VDD
XKH   VH    PDSB VDD  VDD sky130_fd_pr__pfet_01v8 W=1     L=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
* [pd_clamp] share 0, gm/Id -, L 0.5: upward boost BU to VDD
XKU   BU    PDSB VDD  VDD sky130_fd_pr__pfet_01v8 W=1     L=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
* [pd_clamp] share 0, gm/Id -, L 0.5: downward boost BD to VSS
XKD   BD    PDS  VSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* ---- estimated wire loads until drawn ------------------------------------------------
CWS   SNS  VSS 10f
CWD1  D1   VSS 10f
CWD2  D2   VSS 10f
CWBP  BP   VSS 5f
CWBQ  BQ   VSS 5f
CWQP  QP   VSS 5f
CWQN  QN   VSS 5f
CWQS  QS   VSS 5f
CWX   XDX  VSS 5f
CWV   VCMFB VSS 20f
CWT   CT   VSS 10f
CWTL  VTL  VSS 5f
CWCR  CTR  VSS 5f
CWCI  CI   VSS 5f
CWNI  NI   VSS 5f
CWCJ  CJ   VSS 5f
CWNJ  NJ   VSS 5f
CWNK  NK   VSS 5f
CWNM  NM   VSS 5f
CWG   G2   VSS 10f
CWTA  TDA  VSS 5f
CWVL  VL   VSS 5f
CWVH  VH   VSS 5f
CWHD  WHD  VSS 5f
CWBU  BU   VSS 5f
CWBD  BD   VSS 5f
CWBS  BS   VSS 5f
CWSK  SKD  VSS 5f
CWTB  TDB  VSS 5f
.ends hailin_cmfb
