* ============================================================================
* hailin_fc.spice
* Folded-cascode first stage, PMOS input pair
* ============================================================================
* The VIP device folds into FP under O1P, so O1P falls when VIP rises.
* Current sources are drawn in unit fingers of 2.5 uA (tail) and 5 uA (fold
* sources, sinks) at tt, so the bias block's replicas can be whole fingers.
.subckt hailin_fc VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB

* ---- tail and input pair ----------------------------------------------------
* [tail] share 0.14, gm/Id 14 (lower 15.9), L 2: 140 uA on VBPT (DR-7), 56 fingers of 2.5 uA
XMT  TAIL VBPT VDD  VDD  sky130_fd_pr__pfet_01v8 W=708.008  L=2  nf=56 ad=104.494 as=104.494 pd=753.711 ps=753.711
* [pair] share 0.07, gm/Id 16.5 (lower 17.2), L 1: 70 uA, W*L 493 um^2 >= 150 (DR-3), body at TAIL, 48 fingers for the common centroid
XM1P FP   VIP  TAIL TAIL sky130_fd_pr__pfet_01v8 W=492.854 L=1 nf=48 ad=72.953 as=72.953 pd=531.542 ps=531.542
* [pair] share 0.07, gm/Id 16.5 (lower 17.2), L 1: matched to XM1P
XM1N FN   VIN  TAIL TAIL sky130_fd_pr__pfet_01v8 W=492.854 L=1 nf=48 ad=72.953 as=72.953 pd=531.542 ps=531.542

* ---- PMOS fold sources and cascodes ----------------------------------------
* [fold_src] share 0.105, gm/Id 10 (lower 12.7), L 2: 24 fingers of 5 uA (120 uA: 21 rounded up to rows of 8), W*L 424 um^2 >= 100 (DR-3)
XMSP SP   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=212.102 L=2  nf=24 ad=32.036 as=32.036 pd=235.44 ps=235.44
* [fold_src] share 0.105, gm/Id 10 (lower 12.7), L 2: matched to XMSP
XMSN SN   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=212.102 L=2  nf=24 ad=32.036 as=32.036 pd=235.44 ps=235.44
* [pcasc] share 0, gm/Id 15 (lower 16.3), L 1: 120 uA on VBPC, holds SP ~0.28 V below VDD
XMCP O1P  VBPC SP   VDD  sky130_fd_pr__pfet_01v8 W=404.544  L=1 nf=40 ad=60.125 as=60.125 pd=438.438  ps=438.438
* [pcasc] share 0, gm/Id 15 (lower 16.3), L 1: matched to XMCP
XMCN O1N  VBPC SN   VDD  sky130_fd_pr__pfet_01v8 W=404.544  L=1 nf=40 ad=60.125 as=60.125 pd=438.438  ps=438.438

* ---- NMOS cascodes and sinks -----------------------------------------------
* [ncasc] share 0, gm/Id 15 (lower 17.5), L 1: 120 uA on VBNC, holds FP ~0.28 V above VSS
XMNP O1P  VBNC FP   VSS  sky130_fd_pr__nfet_01v8 W=65.2472   L=1 nf=8  ad=10.643  as=10.643  pd=78.623  ps=78.623
* [ncasc] share 0, gm/Id 15 (lower 17.5), L 1: matched to XMNP
XMNN O1N  VBNC FN   VSS  sky130_fd_pr__nfet_01v8 W=65.2472   L=1 nf=8  ad=10.643  as=10.643  pd=78.623  ps=78.623
* [sink_fix] share 0.0875, gm/Id 10 (lower 13.5), L 4: 20 fingers of 5 uA (100 uA: 17.5 rounded up to rows of 4), W*L 334 um^2 >= 100 (DR-3, DR-6)
XMFP FP   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=83.544  L=4    nf=20 ad=12.72  as=12.72  pd=99.901  ps=99.901
* [sink_fix] share 0.0875, gm/Id 10 (lower 13.5), L 4: matched to XMFP
XMFN FN   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=83.544  L=4    nf=20 ad=12.72  as=12.72  pd=99.901  ps=99.901
* [sink_cm] share 0.0875, gm/Id 10 (lower 14.0), L 4: CMFB half of the sink, 90 uA at rest (fold source + pair - fixed sink), same fingers as the fixed one
XMKP FP   VCMFB VSS VSS  sky130_fd_pr__nfet_01v8 W=83.544  L=4    nf=20 ad=12.72  as=12.72  pd=99.901  ps=99.901
* [sink_cm] share 0.0875, gm/Id 10 (lower 14.0), L 4: matched to XMKP
XMKN FN   VCMFB VSS VSS  sky130_fd_pr__nfet_01v8 W=83.544  L=4    nf=20 ad=12.72  as=12.72  pd=99.901  ps=99.901
.ends hailin_fc
