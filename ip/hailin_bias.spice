* ============================================================================
* hailin_bias.spice
* Beta-multiplier bias generator with unit-finger replicas
* ============================================================================
* The core runs in weak inversion, so I0 R ~ n Vt ln 8 and the gm of a
* weak-inversion consumer, I/(n Vt), stays near ln(8)/(n R) over temperature
* (DR-9). I0 = 5 uA at tt; the PMOS gate VPC copies it 1:1 into every branch.
* Each current-source line ends in a replica made of the consumer's own finger
* (W and L), one finger per 5 uA, under a cascode on VBNC or VBPC that holds
* it 4 I0 R from its rail, where the sinks and fold sources work (the tails
* sit between 0.1 and 0.7 V with the input common mode). No width is trimmed.
.subckt hailin_bias VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD

* ---- core: beta multiplier ---------------------------------------------------
* [bias_core] share 0.005, gm/Id 22, L 1.0: M1 diode, 4 fingers of 8 um, weak inversion
XM1   VN   VN   VSS  VSS sky130_fd_pr__nfet_01v8 W=32    L=1   nf=4  ad=5.8   as=5.8   pd=41.4  ps=41.4
* [bias_core] share 0.005, gm/Id 24, L 1.0: M2 = 8 x M1, K = 8
XM2   VPC  VN   VR   VSS sky130_fd_pr__nfet_01v8 W=256   L=1   nf=32 ad=38.3  as=38.3  pd=274   ps=274
* core resistor, one unit of about 14.4 kohm: I0 = 5 uA
XR1   VR   VSS  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
* [bias_core] share 0.005, gm/Id 12, L 2.0: PMOS mirror diode, long L for matching
XM3   VPC  VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=18    L=2   nf=2  ad=3.92  as=3.92  pd=27.9  ps=27.9
* [bias_core] share 0.005, gm/Id 12, L 2.0: PMOS mirror into M1, matched to M3
XM4   VN   VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=18    L=2   nf=2  ad=3.92  as=3.92  pd=27.9  ps=27.9

* ---- start-up ------------------------------------------------------------------
* XS1 pulls X high while the core is off and XS3 then pulls VPC down. XS2 is a
* quarter of M1 (I0/4 once running) against XS1's ~0.5 uA, so X is released
* only when the core carries more than about 0.4 I0.
* [bias_start] share 0.0005, gm/Id 2, L 20: weak pull-up of X, long and narrow
XS1   X    VSS  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42  L=20  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
* [bias_start] share 0, gm/Id 22, L 1.0: one M1 finger, the mirrored core current
XS2   X    VN   VSS  VSS sky130_fd_pr__nfet_01v8 W=8     L=1   nf=1  ad=2.32  as=2.32  pd=16.6  ps=16.6
* [bias_start] share 0, gm/Id -, L 1.0: injector into VPC while X is high
XS3   VPC  X    VSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=1   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- NM: NMOS master for the PMOS lines --------------------------------------------
* [bias_mirror] share 0.005, gm/Id 12, L 2.0: PMOS copy of I0, matched to M3
XM5   NM   VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=18    L=2   nf=2  ad=3.92  as=3.92  pd=27.9  ps=27.9
* [bias_mirror] share 0.005, gm/Id 17, L 4.0: NMOS diode, Vdsat ~0.09 V for the copies under the PMOS replicas
XM6   NM   NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=20    L=4   nf=2  ad=4.35  as=4.35  pd=30.9  ps=30.9

* ---- VBN: fixed-sink replica, cascoded ----------------------------------------------
* [bias_mirror] share 0.005, gm/Id 12, L 2.0: PMOS copy of I0
XM7   VBN  VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=18    L=2   nf=2  ad=3.92  as=3.92  pd=27.9  ps=27.9
* [bias_ref] share 0, gm/Id 15, L 0.75: cascode on VBNC, holds NRN near the sinks' drain voltage
XRNK  VBN  VBNC NRN  VSS sky130_fd_pr__nfet_01v8 W=2.392 L=0.75 nf=1 ad=0.694 as=0.694 pd=5.96  ps=5.96
* [sink_fix] share 0, gm/Id 10, L 4: one sink finger (4.1772 um, 5 uA); the sinks are 20 of it
XRN   NRN  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=4.1772 L=4  nf=1  ad=1.211 as=1.211 pd=9.514  ps=9.514

* ---- VBNC: NMOS cascode line, 4 I0 R above VSS -------------------------------------
* [bias_mirror] share 0.005, gm/Id 12, L 2.0: PMOS copy of I0
XM8   VBNC VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=18    L=2   nf=2  ad=3.92  as=3.92  pd=27.9  ps=27.9
* [ncasc] share 0, gm/Id 15, L 1: cascode replica diode near the cascodes' density, body at VSS like them
XRNC  VBNC VBNC SNC  VSS sky130_fd_pr__nfet_01v8 W=3.1074 L=1 nf=1 ad=0.901 as=0.901 pd=7.375  ps=7.375
* 4 units of R: the replica's source, and so the sinks' drains, at 4 I0 R
XRNC1 SNC  RNC1 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRNC2 RNC1 RNC2 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRNC3 RNC2 RNC3 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRNC4 RNC3 VSS  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2

* ---- VBNT: CMFB-tail replica ---------------------------------------------------------
* [bias_mirror] share 0.005, gm/Id 12, L 2.0: PMOS copy of I0
XM9   VBNT VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=18    L=2   nf=2  ad=3.92  as=3.92  pd=27.9  ps=27.9
* No cascode fits under VBNT at 125 C. The CMFB tail itself takes its line from a
* replica in hailin_cmfb; VBNT only sets that replica's 5 uA and the integrator's tail.
* [cm_tail] share 0, gm/Id 19, L 4: one CMFB-tail finger (28.8327 um, 5 uA) as a diode
XRNT  VBNT VBNT VSS  VSS sky130_fd_pr__nfet_01v8 W=28.8327  L=4   nf=1  ad=8.361 as=8.361 pd=58.825 ps=58.825

* ---- VBP: fold-source and stage-2 load replica, cascoded ----------------------------
* [bias_mirror] share 0.005, gm/Id 17, L 4.0: NMOS copy of I0, matched to XM6
XM10  VBP  NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=20    L=4   nf=2  ad=4.35  as=4.35  pd=30.9  ps=30.9
* [bias_ref] share 0, gm/Id 20, L 0.75: cascode at a quarter of the PMOS cascodes' density, body at source: holds the replica at ~0.4 V, between the fold sources' 0.28 V and the stage-2 loads' ~1 V
XRPK  VBP  VBPC PRP  PRP sky130_fd_pr__pfet_01v8 W=58.4  L=0.75 nf=8 ad=8.468 as=8.468 pd=63.4  ps=63.4
* [fold_src] share 0, gm/Id 10, L 2: one fold-source finger (8.8376 um, 5 uA)
XRP   PRP  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 W=8.8376 L=2 nf=1  ad=2.563 as=2.563 pd=18.835 ps=18.835

* ---- VBPC: PMOS cascode line, 4 I0 R below VDD ---------------------------------------
* [bias_mirror] share 0.005, gm/Id 17, L 4.0: NMOS copy of I0, matched to XM6
XM11  VBPC NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=20    L=4   nf=2  ad=4.35  as=4.35  pd=30.9  ps=30.9
* [pcasc] share 0, gm/Id 15, L 1: cascode replica diode near the cascodes' density, body at VDD like them
XRPC  VBPC VBPC SPC  VDD sky130_fd_pr__pfet_01v8 W=19.264  L=1 nf=2  ad=4.19 as=4.19 pd=30.636 ps=30.636
* 4 units of R: the replica's source, and so the fold sources' drains, 4 I0 R below VDD
XRPC1 VDD  RPC1 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRPC2 RPC1 RPC2 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRPC3 RPC2 RPC3 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRPC4 RPC3 SPC  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2

* ---- VBPT: stage-1 tail replica, cascoded ----------------------------------------------
* [bias_mirror] share 0.005, gm/Id 17, L 4.0: NMOS copy of I0, matched to XM6
XM12  VBPT NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=20    L=4   nf=2  ad=4.35  as=4.35  pd=30.9  ps=30.9
* [bias_ref] share 0, gm/Id 15, L 0.75: cascode on VBPC at the PMOS cascodes' density, holds PT 4 I0 R below VDD
XRPTK VBPT VBPC PT   VDD sky130_fd_pr__pfet_01v8 W=14.6  L=0.75 nf=2 ad=2.117 as=2.117 pd=16.78 ps=16.78
* [tail] share 0, gm/Id 14, L 2: two tail fingers (12.643 um, 2.5 uA each); the tail is 56 of it
XRPT  PT   VBPT VDD  VDD sky130_fd_pr__pfet_01v8 W=25.286 L=2 nf=2 ad=5.5 as=5.5 pd=39.669 ps=39.669

* ---- estimated wire loads until drawn ---------------------------------------------------
CWVN  VN   VSS 10f
CWVPC VPC  VSS 10f
CWNM  NM   VSS 10f
CWX   X    VSS 10f
CWVR  VR   VSS 5f
CWSPC SPC  VSS 5f
CWSNC SNC  VSS 5f
CWPT  PT   VSS 5f
CWNRN NRN  VSS 5f
CWPRP PRP  VSS 5f
.ends hailin_bias
