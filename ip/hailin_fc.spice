* ============================================================================
* hailin_fc.spice
* Folded-cascode first stage, PMOS input pair
* ============================================================================
* The VIP device folds into FP under O1P, so O1P falls when VIP rises.
* Current sources are drawn in unit fingers of 2.5 uA (tail) and 5 uA (fold
* sources, sinks) at tt, so the bias block's replicas can be whole fingers.
.subckt hailin_fc VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB

* ---- tail and input pair ----------------------------------------------------
* [tail] share 0.16, gm/Id 14, L 1.5: 160 uA on VBPT at Vsd ~0.1 V (DR-7), 64 fingers of 2.5 uA
XMT  TAIL VBPT VDD  VDD  sky130_fd_pr__pfet_01v8 W=613.9  L=1.5  nf=64 ad=90.406 as=90.406 pd=661.192 ps=661.192
* [pair] share 0.08, gm/Id 16.5, L 0.75: 80 uA, W*L 323 um^2 >= 150 (DR-3), body at TAIL, 48 fingers for the common centroid
XM1P FP   VIP  TAIL TAIL sky130_fd_pr__pfet_01v8 W=430.71 L=0.75 nf=48 ad=63.754 as=63.754 pd=468.103 ps=468.103
* [pair] share 0.08, gm/Id 16.5, L 0.75: matched to XM1P
XM1N FN   VIN  TAIL TAIL sky130_fd_pr__pfet_01v8 W=430.71 L=0.75 nf=48 ad=63.754 as=63.754 pd=468.103 ps=468.103

* ---- PMOS fold sources and cascodes ----------------------------------------
* [fold_src] share 0.12, gm/Id 10, L 1.5: 120 uA on VBP, W*L 238 um^2 >= 100 (DR-3), 24 fingers of 5 uA
XMSP SP   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=158.94 L=1.5  nf=24 ad=24.007 as=24.007 pd=180.062 ps=180.062
* [fold_src] share 0.12, gm/Id 10, L 1.5: matched to XMSP
XMSN SN   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=158.94 L=1.5  nf=24 ad=24.007 as=24.007 pd=180.062 ps=180.062
* [pcasc] share 0, gm/Id 15, L 0.75: 120 uA on VBPC, holds SP ~0.28 V below VDD
XMCP O1P  VBPC SP   VDD  sky130_fd_pr__pfet_01v8 W=350.4  L=0.75 nf=40 ad=52.078 as=52.078 pd=382.94  ps=382.94
* [pcasc] share 0, gm/Id 15, L 0.75: matched to XMCP
XMCN O1N  VBPC SN   VDD  sky130_fd_pr__pfet_01v8 W=350.4  L=0.75 nf=40 ad=52.078 as=52.078 pd=382.94  ps=382.94

* ---- NMOS cascodes and sinks -----------------------------------------------
* [ncasc] share 0, gm/Id 15, L 0.75: 120 uA on VBNC, holds FP ~0.28 V above VSS
XMNP O1P  VBNC FP   VSS  sky130_fd_pr__nfet_01v8 W=57.4   L=0.75 nf=8  ad=9.363  as=9.363  pd=69.795  ps=69.795
* [ncasc] share 0, gm/Id 15, L 0.75: matched to XMNP
XMNN O1N  VBNC FN   VSS  sky130_fd_pr__nfet_01v8 W=57.4   L=0.75 nf=8  ad=9.363  as=9.363  pd=69.795  ps=69.795
* [sink_fix] share 0.10, gm/Id 10, L 3: 100 uA on VBN, W*L 187 um^2 >= 100 (DR-3, DR-6), 20 fingers of 5 uA
XMFP FP   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=62.23  L=3    nf=20 ad=9.475  as=9.475  pd=77.522  ps=77.522
* [sink_fix] share 0.10, gm/Id 10, L 3: matched to XMFP
XMFN FN   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=62.23  L=3    nf=20 ad=9.475  as=9.475  pd=77.522  ps=77.522
* [sink_cm] share 0.10, gm/Id 10, L 3: CMFB half of the sink, same fingers as the fixed one
XMKP FP   VCMFB VSS VSS  sky130_fd_pr__nfet_01v8 W=62.23  L=3    nf=20 ad=9.475  as=9.475  pd=77.522  ps=77.522
* [sink_cm] share 0.10, gm/Id 10, L 3: matched to XMKP
XMKN FN   VCMFB VSS VSS  sky130_fd_pr__nfet_01v8 W=62.23  L=3    nf=20 ad=9.475  as=9.475  pd=77.522  ps=77.522
.ends hailin_fc
