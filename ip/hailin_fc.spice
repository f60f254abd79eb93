* hailin_fc: folded-cascode first stage of hailin.
* Ports: VDD VSS supply; VIP VIN summing nodes (pair gates); O1P O1N outputs
* (high impedance, at the stage-2 NMOS Vgs); VBP VBPC VBPT VBN VBNC bias lines
* (their densities in hailin_bias.spice); VCMFB gate line of the CMFB sinks.
* PMOS input pair, each device's body at the pair's common source (TAIL);
* PMOS tail on VBPT. The VIP device's drain folds into FP under O1P, so O1P
* falls when VIP rises. Currents (tt): tail 160 uA, pair 80 uA each, fold
* sources 120 uA each, sinks 100 uA fixed (VBN) + 100 uA CMFB (VCMFB) each,
* cascode branches 120 uA each. Fixed sink 100 < fold source 120 (DR-11).
* Sizes: the split search's choice (docs/sizing.md, candidate s40_35_15_L1.5:
* stage 1 takes 0.40 of 1.0 mA; current sources at L 1.5 um, pair and cascodes
* at 0.75 um, sinks at 3 um).
.subckt hailin_fc VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB
* [tail] share 0.16, gm/Id 14, L 1.5: 160 uA on VBPT at Vsd ~0.1 V (DR-7); L = the split's L
XMT TAIL VBPT VDD VDD sky130_fd_pr__pfet_01v8 W=613.9 L=1.5 nf=70 ad=90.287 as=90.287 pd=663.85 ps=663.85
* [pair] share 0.08, gm/Id 16.5, L 0.75: 80 uA, W*L 323 um^2 >= 150 (DR-3), body at TAIL
XM1P FP VIP TAIL TAIL sky130_fd_pr__pfet_01v8 W=430.71 L=0.75 nf=49 ad=63.727 as=63.727 pd=468.5 ps=468.5
* [pair] share 0.08, gm/Id 16.5, L 0.75: matched to XM1P
XM1N FN VIN TAIL TAIL sky130_fd_pr__pfet_01v8 W=430.71 L=0.75 nf=49 ad=63.727 as=63.727 pd=468.5 ps=468.5
* [fold_src] share 0.12, gm/Id 10, L 1.5: 120 uA on VBP, W*L 238 um^2 >= 100 (DR-3)
XMSP SP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=158.94 L=1.5 nf=18 ad=24.327 as=24.327 pd=178.79 ps=178.79
* [fold_src] share 0.12, gm/Id 10, L 1.5: matched to XMSP
XMSN SN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=158.94 L=1.5 nf=18 ad=24.327 as=24.327 pd=178.79 ps=178.79
* [pcasc] share 0, gm/Id 15, L 0.75: 120 uA on VBPC, holds SP ~0.28 V below VDD
XMCP O1P VBPC SP VDD sky130_fd_pr__pfet_01v8 W=350.4 L=0.75 nf=40 ad=52.078 as=52.078 pd=382.94 ps=382.94
* [pcasc] share 0, gm/Id 15, L 0.75: matched to XMCP
XMCN O1N VBPC SN VDD sky130_fd_pr__pfet_01v8 W=350.4 L=0.75 nf=40 ad=52.078 as=52.078 pd=382.94 ps=382.94
* [ncasc] share 0, gm/Id 15, L 0.75: 120 uA on VBNC, holds FP ~0.28 V above VSS
XMNP O1P VBNC FP VSS sky130_fd_pr__nfet_01v8 W=57.4 L=0.75 nf=7 ad=9.512 as=9.512 pd=70.24 ps=70.24
* [ncasc] share 0, gm/Id 15, L 0.75: matched to XMNP
XMNN O1N VBNC FN VSS sky130_fd_pr__nfet_01v8 W=57.4 L=0.75 nf=7 ad=9.512 as=9.512 pd=70.24 ps=70.24
* [sink_fix] share 0.10, gm/Id 10, L 3: 100 uA on VBN, W*L 187 um^2 >= 100 (DR-3, DR-6 flicker)
XMFP FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=62.23 L=3 nf=7 ad=10.312 as=10.312 pd=75.76 ps=75.76
* [sink_fix] share 0.10, gm/Id 10, L 3: matched to XMFP
XMFN FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=62.23 L=3 nf=7 ad=10.312 as=10.312 pd=75.76 ps=75.76
* [sink_cm] share 0.10, gm/Id 10, L 3: CMFB half of the sink, same L and density as the fixed one
XMKP FP VCMFB VSS VSS sky130_fd_pr__nfet_01v8 W=62.23 L=3 nf=7 ad=10.312 as=10.312 pd=75.76 ps=75.76
* [sink_cm] share 0.10, gm/Id 10, L 3: matched to XMKP
XMKN FN VCMFB VSS VSS sky130_fd_pr__nfet_01v8 W=62.23 L=3 nf=7 ad=10.312 as=10.312 pd=75.76 ps=75.76
* estimated wire loads until drawn
CWO1P O1P VSS 20f
CWO1N O1N VSS 20f
CWFP FP VSS 20f
CWFN FN VSS 20f
CWSP SP VSS 10f
CWSN SN VSS 10f
CWT TAIL VSS 20f
.ends hailin_fc
