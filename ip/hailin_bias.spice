* hailin_bias: bias generator of hailin (beta multiplier with start-up).
* Ports: VDD VSS supply; VBP VBPC VBPT VBN VBNC VBNT bias lines, gates only.
* Each line is the gate voltage at which a consumer of the same kind and L
* carries its design density; consumers take W = I / J:
*   VBP  pfet L 1.5, gm/Id 10: stage-1 fold sources (120 uA), stage-2 loads (175 uA)
*   VBPC gate of the pfet cascodes (L 0.75), their sources ~4 I0 R below VDD
*   VBPT pfet L 1.5, gm/Id 14: stage-1 tail (160 uA)
*   VBN  nfet L 3, gm/Id 10: stage-1 fixed sinks (100 uA)
*   VBNC gate of the nfet cascodes (L 0.75), their sources ~4 I0 R above VSS
*   VBNT nfet L 3, gm/Id 16: CMFB tail (40 uA)
* Core: NMOS pair XM1 (W) / XM2 (8 W) in weak inversion (gm/Id ~22 and ~24 at
* tt), R = one res_high_po unit in XM2's source, PMOS mirror XM3/XM4. I0 R is
* ~72 mV at tt (about n Vt ln 8), so I0 is PTAT / R and the gm of a weak-
* inversion device, I/(n Vt), stays ~ln(8)/(n R) over temperature (DR-9).
* I0 = 6.0 uA at tt; the PMOS gate VPC copies it into nine 1:1 branches:
* NM (NMOS mirror master), VBN, VBNC, VBNT (PMOS-fed) and VBP, VBPC, VBPT
* (NM-fed). Total 54.5 uA at tt: 9 x 6.0 uA plus 0.5 uA in the start-up
* pull-up.
* VBPC / VBNC: cascode replica diodes at the consumers' density on 4 units
* of R (4 I0 R = 0.285 V at tt, PTAT: 0.22 V at -40 C, 0.38 V at 125 C): the
* consumers' current-source drains sit that far from the rail.
* VBPT / VBNT: self-cascode replicas. The lower device has the tail's L and
* density; the upper one holds its Vds at ~0.1 V (0.12 V PMOS, 0.10 V NMOS at
* tt), which is where the tails work (DR-7).
* The references take the consumer group's L and gm/Id (doc/sizing.md);
* their widths are then trimmed in simulation so that the consumers, in the
* whole amplifier at tt, carry their design currents at their own drain
* voltages (stage-2 load 175 uA, fixed sink 100 uA, tail 160 uA, CMFB tail
* 40.5 uA, each within 0.5 %): the output CM rests on these ratios.
* Start-up: XS1 (weak pull-up) holds X high while the core is off; XS3 then
* pulls VPC down and current flows in every branch; once the core runs, XS2
* (gate VN) pulls X to ~16 mV and XS3 carries pA.
* Run for: benches/startup.sp (tt, ss_cold, ff_hot; tramp 1u, 100u, 10m). A
* copy without XS3, run once outside CI, stays stuck at tt (1u, 100u ramps)
* and at ss_cold, so the start-up row tests the injector there.
.subckt hailin_bias VDD VSS VBP VBPC VBPT VBN VBNC VBNT
* ---- core: beta multiplier, NMOS pair in weak inversion, I0 R ~ n Vt ln 8
* [bias_core] share 0.006, gm/Id 22, L 1.0: M1 diode, 4 unit fingers of 8 um, 0.19 uA/um, weak inversion
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=41.4 ps=41.4
* [bias_core] share 0.006, gm/Id 24, L 1.0: M2 = 8 x M1 (32 unit fingers of 8 um), K = 8
XM2 VPC VN VR VSS sky130_fd_pr__nfet_01v8 W=256 L=1 nf=32 ad=38.3 as=38.3 pd=274 ps=274
* [bias_core] core resistor R, one unit (about 12.0 kohm at tt): I0 = 6.0 uA
XR1 VR VSS VSS sky130_fd_pr__res_high_po_1p41 L=51
* [bias_core] share 0.006, gm/Id 12, L 2.0: M3 PMOS mirror diode, long L for matching and headroom
XM3 VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=2 nf=2 ad=3.92 as=3.92 pd=27.9 ps=27.9
* [bias_core] share 0.006, gm/Id 12, L 2.0: M4 PMOS mirror into M1, matched to M3
XM4 VN VPC VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=2 nf=2 ad=3.92 as=3.92 pd=27.9 ps=27.9
* ---- start-up: injects only while the core is off
* [bias_start] share 0.0005, gm/Id 2, L 20: weak pull-up of X (0.5 uA at tt), long and narrow
XS1 X VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* [bias_start] share 0, gm/Id 22, L 1.0: one core finger on VN, sinks ~1.5 uA > pull-up: X low once running
XS2 X VN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* [bias_start] share 0, gm/Id -, L 1.0: injector, pulls VPC low while X is high (peak ~20 uA at a 1 us ramp)
XS3 VPC X VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- NM: NMOS mirror master for the PMOS references
* [bias_mirror] share 0.006, gm/Id 12, L 2.0: PMOS copy of I0, matched to M3
XM5 NM VPC VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=2 nf=2 ad=3.92 as=3.92 pd=27.9 ps=27.9
* [bias_mirror] share 0.006, gm/Id 17, L 4.0: NMOS diode; low Vdsat (~0.09 V) for the sinks under VBP, VBPC, VBPT
XM6 NM NM VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
* ---- VBN: nfet L=3 diode at the sinks' density
* [bias_mirror] share 0.006, gm/Id 12, L 2.0: PMOS copy of I0
XM7 VBN VPC VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=2 nf=2 ad=3.92 as=3.92 pd=27.9 ps=27.9
* [sink_fix] share 0, gm/Id 10, L 3: VBN reference diode, 6 uA / 1.6 uA/um = 3.75 um, trimmed to 3.9 so the W=62.23 nf=7 sinks carry 100 uA
XRN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.9 L=3 nf=1 ad=1.131 as=1.131 pd=8.96 ps=8.96
* ---- VBNC: nfet L=0.75 cascode replica on 4 I0 R (0.285 V at tt)
* [bias_mirror] share 0.006, gm/Id 12, L 2.0: PMOS copy of I0
XM8 VBNC VPC VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=2 nf=2 ad=3.92 as=3.92 pd=27.9 ps=27.9
* [ncasc] share 0, gm/Id 15, L 0.75: NMOS cascode replica diode at the cascodes' density, body at VSS like them
XRNC VBNC VBNC SNC VSS sky130_fd_pr__nfet_01v8 W=2.87 L=0.75 nf=1 ad=0.832 as=0.832 pd=6.9 ps=6.9
* [bias_ref] 4 units of R in series: the replica's source (= sink drain) at 4 I0 R
XRNC1 SNC RNC1 VSS sky130_fd_pr__res_high_po_1p41 L=51
XRNC2 RNC1 RNC2 VSS sky130_fd_pr__res_high_po_1p41 L=51
XRNC3 RNC2 RNC3 VSS sky130_fd_pr__res_high_po_1p41 L=51
XRNC4 RNC3 VSS VSS sky130_fd_pr__res_high_po_1p41 L=51
* ---- VBNT: nfet L=3 at the CMFB tail's density with Vds ~0.1 V (self-cascode replica)
* [bias_mirror] share 0.006, gm/Id 12, L 2.0: PMOS copy of I0
XM9 VBNT VPC VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=2 nf=2 ad=3.92 as=3.92 pd=27.9 ps=27.9
* [bias_ref] share 0, gm/Id 22, L 0.5: upper device of the self-cascode, wide and short: holds NT at ~0.1 V
XRNTC VBNT VBNT NT VSS sky130_fd_pr__nfet_01v8 W=27.5 L=0.5 nf=1 ad=7.97 as=7.97 pd=55.6 ps=55.6
* [cm_tail] share 0, gm/Id 16, L 3: VBNT reference at the CMFB tail's density, trimmed to 18.33 so it carries 40.5 uA (no-headroom: held at the tail's 0.1 V on purpose)
XRNT NT VBNT VSS VSS sky130_fd_pr__nfet_01v8 W=18.33 L=3 nf=2 ad=3.987 as=3.987 pd=29.235 ps=29.235
* ---- VBP: pfet L=1.5 diode at the loads' density
* [bias_mirror] share 0.006, gm/Id 17, L 4.0: NMOS copy of I0, matched to XM6
XM10 VBP NM VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
* [fold_src] share 0, gm/Id 10, L 1.5: VBP reference diode, trimmed to 7.54 so the W=224.7 nf=23 stage-2 loads carry 175 uA
XRP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=7.54 L=1.5 nf=1 ad=2.187 as=2.187 pd=16.24 ps=16.24
* ---- VBPC: pfet L=0.75 cascode replica under 4 I0 R (0.285 V at tt)
* [bias_mirror] share 0.006, gm/Id 17, L 4.0: NMOS copy of I0, matched to XM6 (Vds 0.21 V at ss_cold)
XM11 VBPC NM VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
* [pcasc] share 0, gm/Id 15, L 0.75: PMOS cascode replica diode at the cascodes' density, body at VDD like them
XRPC VBPC VBPC SPC VDD sky130_fd_pr__pfet_01v8 W=16.64 L=0.75 nf=2 ad=3.619 as=3.619 pd=26.7 ps=26.7
* [bias_ref] 4 units of R in series: the replica's source (= fold source drain) 4 I0 R below VDD
XRPC1 VDD RPC1 VSS sky130_fd_pr__res_high_po_1p41 L=51
XRPC2 RPC1 RPC2 VSS sky130_fd_pr__res_high_po_1p41 L=51
XRPC3 RPC2 RPC3 VSS sky130_fd_pr__res_high_po_1p41 L=51
XRPC4 RPC3 SPC VSS sky130_fd_pr__res_high_po_1p41 L=51
* ---- VBPT: pfet L=1.5 at the tail's density with Vsd ~0.1 V (self-cascode replica)
* [bias_mirror] share 0.006, gm/Id 17, L 4.0: NMOS copy of I0, matched to XM6
XM12 VBPT NM VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
* [bias_ref] share 0, gm/Id 17, L 0.5: upper device of the self-cascode, wide and short: holds PT ~0.1 V below VDD
XRPTC VBPT VBPT PT VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4
* [tail] share 0, gm/Id 14, L 1.5: VBPT reference at the tail's density, trimmed to 24.52 so the W=613.9 tail carries 160 uA (no-headroom: held at the tail's 0.1 V on purpose)
XRPT PT VBPT VDD VDD sky130_fd_pr__pfet_01v8 W=24.52 L=1.5 nf=3 ad=4.741 as=4.741 pd=35.013 ps=35.013
* estimated wire loads until drawn (internal nodes; the lines carry the consumers' gates)
CWVN VN VSS 10f
CWVPC VPC VSS 10f
CWNM NM VSS 10f
CWX X VSS 10f
CWVR VR VSS 5f
CWSPC SPC VSS 5f
CWSNC SNC VSS 5f
CWPT PT VSS 5f
CWNT NT VSS 5f
.ends hailin_bias
