* hailin_cmfb: continuous-time common-mode feedback of hailin.
* Ports: VDD VSS supply; OUTP OUTN amplifier outputs (sensed); VOCM reference
* (a gate only: no DC load); VCMFB output (gate line of the stage-1 CMFB sinks);
* VBNT tail bias line.
* Sense: res_high_po, 120 kohm a side, into SNS, each bypassed by a MIM cap.
* Error stage: NMOS pair in weak inversion (SNS vs VOCM) on its own tail;
* each drain into a PMOS diode (D1 only balances E1 against E2). PMOS mirrors
* put 5 I(E2) into an NMOS diode at VCMFB (same L and density as the CMFB
* sinks): 0.8 x directly and 4.2 x through an RC low-pass.
* A rise of the output CM lowers I(E2), so VCMFB falls (right polarity).
* At DC the whole 2.5 I(E2) carries the error (CM accuracy); above the lag's
* zero (~1 MHz) only the direct 0.8 x does (attenuating error stage, DR-11), so
* the CM crossover stays well below the second pole (DR-8).
* Sizes: the split search's choice (doc/sizing.md, s40_35_15_L1.5: the CMFB
* takes 0.15 of 1.0 mA), 140 uA at tt.
.subckt hailin_cmfb VDD VSS OUTP OUTN VOCM VCMFB VBNT
* [cm_sense] 4 units of 30 kohm a side (120 kohm): light load on the outputs
XRSP1 OUTP RP1 VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSP2 RP1 RP2 VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSP3 RP2 RP3 VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSP4 RP3 SNS VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSN1 OUTN RN1 VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSN2 RN1 RN2 VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSN3 RN2 RN3 VSS sky130_fd_pr__res_high_po_1p41 L=123
XRSN4 RN3 SNS VSS sky130_fd_pr__res_high_po_1p41 L=123
* [cm_sense_c] 0.5 pF across each sense resistor: cancels the sense pole (gate of E1)
XCSP OUTP SNS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCSN OUTN SNS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
* [cm_tail] share 0.04, gm/Id 16, L 3: 40 uA on VBNT; low density keeps Vds - Vdsat >= 50 mV under the pair (DR-2, DR-7)
XET CT VBNT VSS VSS sky130_fd_pr__nfet_01v8 W=86.4 L=3 nf=9 ad=13.92 as=13.92 pd=101.8 ps=101.8
* [cm_pair] share 0.02, gm/Id 21, L 0.75: 20 uA each in weak inversion, gate on the sensed CM (DR-2)
XE1 D1 SNS CT VSS sky130_fd_pr__nfet_01v8 W=82.71 L=0.75 nf=9 ad=13.325 as=13.325 pd=97.7 ps=97.7
* [cm_pair] share 0.02, gm/Id 21, L 0.75: matched to XE1, gate on VOCM only (no DC load on the pin)
XE2 D2 VOCM CT VSS sky130_fd_pr__nfet_01v8 W=82.71 L=0.75 nf=9 ad=13.325 as=13.325 pd=97.7 ps=97.7
* [cm_load] share 0.02, gm/Id 14, L 0.75: PMOS diode of E1, 20 uA (balances E1 against E2)
XP1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=41.05 L=0.75 nf=5 ad=7.143 as=7.143 pd=52.74 ps=52.74
* [cm_load] share 0.02, gm/Id 14, L 0.75: PMOS diode of E2, 20 uA
XP2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 W=41.05 L=0.75 nf=5 ad=7.143 as=7.143 pd=52.74 ps=52.74
* [cm_mirror] share 0.016, gm/Id 14, L 0.75: 0.8 x I(E2) into the VCMFB diode at all frequencies (HF error path)
XP2A VCMFB D2 VDD VDD sky130_fd_pr__pfet_01v8 W=32.84 L=0.75 nf=4 ad=5.952 as=5.952 pd=43.95 ps=43.95
* [cm_mirror] share 0.084, gm/Id 14, L 0.75: 4.2 x I(E2) through the G2 low-pass (DC error path, lag of DR-8)
XP2B VCMFB G2 VDD VDD sky130_fd_pr__pfet_01v8 W=172.44 L=0.75 nf=18 ad=26.393 as=26.393 pd=193.04 ps=193.04
* [cm_lag] low-pass D2 -> G2: ~320 kohm and 3 pF to VDD, pole ~0.17 MHz, zero of the lag ~1 MHz
XRLP D2 G2 VSS sky130_fd_pr__res_high_po_1p41 L=1300
XCLP G2 VDD sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7
* [sink_cm] share 0.10, gm/Id 10, L 3: VCMFB diode, 100 uA at the CMFB sinks' density; 100 uA, not 50, puts the VCMFB pole (sink gates, ~3 pF) far enough above the CM crossover
XD VCMFB VCMFB VSS VSS sky130_fd_pr__nfet_01v8 W=62.24 L=3 nf=8 ad=10.153 as=10.153 pd=75.24 ps=75.24
* estimated wire loads until drawn
CWS SNS VSS 10f
CWD1 D1 VSS 10f
CWD2 D2 VSS 10f
CWV VCMFB VSS 20f
CWT CT VSS 10f
CWG G2 VSS 10f
.ends hailin_cmfb
