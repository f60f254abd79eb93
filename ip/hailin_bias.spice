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
* The four current-source lines are fed by two matched halves, one cut in the
* lower setting; each half has an NMOS switch at its drain, the always-on one
* matching the cut one's drop. The core, start-up, NM master and cascode lines
* keep their current in both settings.
.subckt hailin_bias VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD

* ---- core: beta multiplier ---------------------------------------------------
* [bias_core] share 0.005, gm/Id 22 (lower 22), L 1.0: M1 diode, 4 fingers of 8 um, weak inversion
XM1   VN   VN   VSS  VSS sky130_fd_pr__nfet_01v8 W=32    L=1   nf=4  ad=5.8   as=5.8   pd=41.4  ps=41.4
* [bias_core] share 0.005, gm/Id 24 (lower 24), L 1.0: M2 = 8 x M1, K = 8
XM2   VPC  VN   VR   VSS sky130_fd_pr__nfet_01v8 W=256   L=1   nf=32 ad=38.3  as=38.3  pd=274   ps=274
* core resistor, one unit of about 14.4 kohm: I0 = 5 uA
XR1   VR   VSS  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
* [bias_core] share 0.005, gm/Id 12.8 (lower 12.8), L 2.0: PMOS mirror diode, long L for matching
XM3   VPC  VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=18    L=2   nf=2  ad=3.92  as=3.92  pd=27.9  ps=27.9
* [bias_core] share 0.005, gm/Id 12.8 (lower 12.8), L 2.0: PMOS mirror into M1, matched to M3
XM4   VN   VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=18    L=2   nf=2  ad=3.92  as=3.92  pd=27.9  ps=27.9

* ---- start-up ------------------------------------------------------------------
* XS1 pulls X high while the core is off and XS3 then pulls VPC down. XS2 is a
* quarter of M1 (I0/4 once running) against XS1's ~0.5 uA, so X is released
* only when the core carries more than about 0.4 I0.
* [bias_start] share 0.0005, gm/Id 2 (lower 2), L 20: weak pull-up of X, long and narrow
XS1   X    VSS  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42  L=20  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
* [bias_start] share 0, gm/Id 22 (lower 22), L 1.0: one M1 finger, the mirrored core current
XS2   X    VN   VSS  VSS sky130_fd_pr__nfet_01v8 W=8     L=1   nf=1  ad=2.32  as=2.32  pd=16.6  ps=16.6
* [bias_start] share 0, gm/Id - (lower -), L 1.0: injector into VPC while X is high
XS3   VPC  X    XSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=1   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* In power-down X rests high with no current (XS2 off), and this switch keeps
* XS3 from fighting the VPC clamp; on release XS3 injects at once.
* [bias_start] share 0, gm/Id - (lower -), L 0.5: XS3's source switch, open in power-down
XS4   XSS  PDB  VSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=0.5 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- NM: NMOS master for the PMOS lines --------------------------------------------
* [bias_mirror] share 0.005, gm/Id 12.8 (lower 12.8), L 2.0: PMOS copy of I0, matched to M3
XM5   NM   VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=18    L=2   nf=2  ad=3.92  as=3.92  pd=27.9  ps=27.9
* [bias_mirror] share 0.005, gm/Id 17.6 (lower 17.6), L 4.0: NMOS diode, Vdsat ~0.09 V for the copies under the PMOS replicas
XM6   NM   NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=20    L=4   nf=2  ad=4.35  as=4.35  pd=30.9  ps=30.9

* ---- VBN: fixed-sink replica, cascoded ----------------------------------------------
* [bias_half] share 0.0025, gm/Id 12.8 (lower 12.8), L 2.0: switched half of the PMOS copy of I0, XM3's density
XM7A  D7A  VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=9     L=2   nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58
* [bias_half] share 0.0025, gm/Id 12.8 (lower 12.8), L 2.0: always-on half, matched to XM7A
XM7B  D7B  VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=9     L=2   nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58
* [bias_switch] share 0, gm/Id - (lower -), L 0.5: no-headroom, cuts XM7A in the lower setting; triode, a few mV at 2.5 uA
XW7A  D7A  SWON VBN  VSS sky130_fd_pr__nfet_01v8 W=4     L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
* [bias_switch] share 0, gm/Id - (lower -), L 0.5: no-headroom, always on, XW7A's drop in XM7B
XW7B  D7B  VDD  VBN  VSS sky130_fd_pr__nfet_01v8 W=4     L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
* [bias_ref] share 0, gm/Id 15 (lower 18.0), L 0.75: cascode on VBNC, holds NRN near the sinks' drain voltage
XRNK  VBN  VBNC NRN  VSS sky130_fd_pr__nfet_01v8 W=2.392 L=0.75 nf=1 ad=0.694 as=0.694 pd=5.96  ps=5.96
* [sink_fix] share 0, gm/Id 10 (lower 13.5), L 4: one sink finger (4.1772 um, 5 uA); the sinks are 20 of it
XRN   NRN  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 W=4.1772 L=4  nf=1  ad=1.211 as=1.211 pd=9.514  ps=9.514

* ---- VBNC: NMOS cascode line, 4 I0 R above VSS -------------------------------------
* [bias_mirror] share 0.005, gm/Id 12.8 (lower 12.8), L 2.0: PMOS copy of I0
XM8   VBNC VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=18    L=2   nf=2  ad=3.92  as=3.92  pd=27.9  ps=27.9
* [ncasc] share 0, gm/Id 15 (lower 15), L 1: cascode replica diode near the cascodes' density, body at VSS like them
XRNC  VBNC VBNC SNC  VSS sky130_fd_pr__nfet_01v8 W=3.1074 L=1 nf=1 ad=0.901 as=0.901 pd=7.375  ps=7.375
* 4 units of R: the replica's source, and so the sinks' drains, at 4 I0 R
XRNC1 SNC  RNC1 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRNC2 RNC1 RNC2 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRNC3 RNC2 RNC3 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRNC4 RNC3 VSS  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2

* ---- VBNT: CMFB-tail replica ---------------------------------------------------------
* [bias_half] share 0.0025, gm/Id 12.8 (lower 12.8), L 2.0: switched half of the PMOS copy of I0, XM3's density
XM9A  D9A  VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=9     L=2   nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58
* [bias_half] share 0.0025, gm/Id 12.8 (lower 12.8), L 2.0: always-on half, matched to XM9A
XM9B  D9B  VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=9     L=2   nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58
* [bias_switch] share 0, gm/Id - (lower -), L 0.5: no-headroom, cuts XM9A in the lower setting
XW9A  D9A  SWON VBNT VSS sky130_fd_pr__nfet_01v8 W=4     L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
* [bias_switch] share 0, gm/Id - (lower -), L 0.5: no-headroom, always on, XW9A's drop in XM9B
XW9B  D9B  VDD  VBNT VSS sky130_fd_pr__nfet_01v8 W=4     L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
* No cascode fits under VBNT at 125 C. The CMFB tail itself takes its line from a
* replica in hailin_cmfb; VBNT only sets that replica's 5 uA and the integrator's tail.
* [cm_tail] share 0, gm/Id 19 (lower 21.2), L 4: one CMFB-tail finger (28.8327 um, 5 uA) as a diode
XRNT  VBNT VBNT VSS  VSS sky130_fd_pr__nfet_01v8 W=28.8327  L=4   nf=1  ad=8.361 as=8.361 pd=58.825 ps=58.825

* ---- VBP: fold-source and stage-2 load replica, cascoded ----------------------------
* The replica is four fingers, not one. At the release of an output overload
* the stage-2 loads kick VBP down by about 0.45 V; one finger in triode gave
* only ~40 uA back and the line took 0.7-1.5 us to return.
* [bias_half] share 0.01, gm/Id 17.6 (lower 17.6), L 4.0: switched half of the NMOS copy of 4 I0, XM6's density
XM10A D10A NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=40    L=4   nf=4  ad=7.25  as=7.25  pd=51.45 ps=51.45
* [bias_half] share 0.01, gm/Id 17.6 (lower 17.6), L 4.0: always-on half, matched to XM10A
XM10B D10B NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=40    L=4   nf=4  ad=7.25  as=7.25  pd=51.45 ps=51.45
* [bias_switch] share 0, gm/Id - (lower -), L 0.5: no-headroom, cuts XM10A in the lower setting
XW10A VBP  SWON D10A VSS sky130_fd_pr__nfet_01v8 W=16    L=0.5 nf=1  ad=4.64  as=4.64  pd=32.58 ps=32.58
* [bias_switch] share 0, gm/Id - (lower -), L 0.5: no-headroom, always on, XW10A's drop in XM10B
XW10B VBP  VDD  D10B VSS sky130_fd_pr__nfet_01v8 W=16    L=0.5 nf=1  ad=4.64  as=4.64  pd=32.58 ps=32.58
* [bias_ref] share 0, gm/Id 17.2 (lower 17.4), L 0.75: cascode at a quarter of the PMOS cascodes' density, body at source: holds the replica at ~0.4 V, between the fold sources' 0.28 V and the stage-2 loads' ~1 V
XRPK  VBP  VBPC PRP  PRP sky130_fd_pr__pfet_01v8 W=233.6 L=0.75 nf=32 ad=34.93 as=34.93 pd=250.5 ps=250.5
* [fold_src] share 0, gm/Id 10 (lower 12.7), L 2: four fold-source fingers (8.8376 um, 5 uA each), for the restore after a kick
XRP   PRP  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 W=35.3504 L=2 nf=4  ad=6.407 as=6.407 pd=45.64  ps=45.64

* ---- VBPC: PMOS cascode line, 4 I0 R below VDD ---------------------------------------
* [bias_mirror] share 0.005, gm/Id 17.6 (lower 17.6), L 4.0: NMOS copy of I0, matched to XM6
XM11  VBPC NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=20    L=4   nf=2  ad=4.35  as=4.35  pd=30.9  ps=30.9
* [pcasc] share 0, gm/Id 15 (lower 15), L 1: cascode replica diode near the cascodes' density, body at VDD like them
XRPC  VBPC VBPC SPC  VDD sky130_fd_pr__pfet_01v8 W=19.264  L=1 nf=2  ad=4.19 as=4.19 pd=30.636 ps=30.636
* 4 units of R: the replica's source, and so the fold sources' drains, 4 I0 R below VDD
XRPC1 VDD  RPC1 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRPC2 RPC1 RPC2 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRPC3 RPC2 RPC3 VSS      sky130_fd_pr__res_high_po_1p41 L=61.2
XRPC4 RPC3 SPC  VSS      sky130_fd_pr__res_high_po_1p41 L=61.2

* ---- VBPT: stage-1 tail replica, cascoded ----------------------------------------------
* [bias_half] share 0.0025, gm/Id 17.6 (lower 17.6), L 4.0: switched half of the NMOS copy of I0, XM6's density
XM12A D12A NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=10    L=4   nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
* [bias_half] share 0.0025, gm/Id 17.6 (lower 17.6), L 4.0: always-on half, matched to XM12A
XM12B D12B NM   VSS  VSS sky130_fd_pr__nfet_01v8 W=10    L=4   nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58
* [bias_switch] share 0, gm/Id - (lower -), L 0.5: no-headroom, cuts XM12A in the lower setting
XW12A VBPT SWON D12A VSS sky130_fd_pr__nfet_01v8 W=4     L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
* [bias_switch] share 0, gm/Id - (lower -), L 0.5: no-headroom, always on, XW12A's drop in XM12B
XW12B VBPT VDD  D12B VSS sky130_fd_pr__nfet_01v8 W=4     L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
* [bias_ref] share 0, gm/Id 15.1 (lower 16.5), L 0.75: cascode on VBPC at the PMOS cascodes' density, holds PT 4 I0 R below VDD
XRPTK VBPT VBPC PT   VDD sky130_fd_pr__pfet_01v8 W=14.6  L=0.75 nf=2 ad=2.117 as=2.117 pd=16.78 ps=16.78
* [tail] share 0, gm/Id 14 (lower 15.9), L 2: two tail fingers (12.643 um, 2.5 uA each); the tail is 56 of it
XRPT  PT   VBPT VDD  VDD sky130_fd_pr__pfet_01v8 W=25.286 L=2 nf=2 ad=5.5 as=5.5 pd=39.669 ps=39.669

* ---- setting: slow gate of the switched halves -----------------------------------------
* SWON is high in the full setting. The slow inverter charges 1 pF through a long
* device (about 0.8 us to fall and 1.7 us to rise at tt), together with the
* CMFB trim's halves. Note that the VBP and VBPT switches sit above NMOS feeds
* whose drains can fall to their Vdsat, so they cut near 0.7 V of SWON against
* about 1.4 V for the VBN and VBNT switches: those lines move later.
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, LP input inverter
XIL1P LPB  LP   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, LP input inverter
XIL1N LPB  LP   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* LPR is LP and not PD: both halves feed every line through power-down, so the
* lines come up at the full setting's slew on release, and the lower setting's
* half is then cut over the slow gate's 2 us. One half alone took 11-12 us to
* pull VBP's gates down at ss_cold.
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, NOR of LPB and PD, series pull-up
XIL2P LPR  LPB  NL2  VDD sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, NOR of LPB and PD, series pull-up
XIL2Q NL2  PD   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, NOR of LPB and PD, pull-down
XIL2N LPR  LPB  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, NOR of LPB and PD, pull-down
XIL2M LPR  PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* [bias_logic] share 0, gm/Id - (lower -), L 10: no-headroom, slow pull-up of SWON, about 1 uA
XIL3P SWON LPR  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42  L=10   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The slow pull-down is two W 0.42 L 10 devices in series: a single L 20 device
* at W 0.42 stops ngspice at ss (the model's bin has a negative Pclm).
* [bias_logic] share 0, gm/Id - (lower -), L 10: no-headroom, slow pull-down of SWON, upper of two
XIL3N SWON LPR  SWM  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=10   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* [bias_logic] share 0, gm/Id - (lower -), L 10: no-headroom, slow pull-down of SWON, lower of two
XIL3M SWM  LPR  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=10   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 pF on SWON
XCSW  SWON VSS  sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* ---- power-down: gates --------------------------------------------------------------------
* PDB is high in operation, PDF follows PD. PDN, the VBN clamp's gate, falls
* slowly on release, so the fixed sinks come up after the PMOS lines.
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, PD input inverter
XIP1P PDB  PD   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, PD input inverter
XIP1N PDB  PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, PDF driver
XIP2P PDF  PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, PDF driver
XIP2N PDF  PDB  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* [bias_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, PDN driver, fast on assertion
XIP3P PDN  PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* [bias_logic] share 0, gm/Id - (lower -), L 10: no-headroom, PDN driver, slow on release, upper of two
XIP3N PDN  PDB  PDM  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=10   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* [bias_logic] share 0, gm/Id - (lower -), L 10: no-headroom, PDN driver, slow on release, lower of two
XIP3M PDM  PDB  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42  L=10   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 pF on PDN
XCPD  PDN  VSS  sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* ---- power-down: core held off and lines clamped -------------------------------------------
* Each clamp is off in operation (gate at its own rail), small and at L 0.5
* for low leakage into the lines.
* [bias_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, core off, VPC to VDD
XKVPC VPC  PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=1     L=0.5 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* [bias_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, core off, VN to VSS
XKVN  VN   PDF  VSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=0.5 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* [bias_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, NM to VSS
XKNM  NM   PDF  VSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=0.5 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* [bias_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, VBN to VSS, released last
XKBN  VBN  PDN  VSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=0.5 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* [bias_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, VBNC to VSS
XKBNC VBNC PDF  VSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=0.5 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* [bias_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, VBNT to VSS
XKBNT VBNT PDF  VSS  VSS sky130_fd_pr__nfet_01v8 W=1     L=0.5 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* [bias_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, VBP to VDD
XKBP  VBP  PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=1     L=0.5 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* [bias_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, VBPC to VDD
XKBPC VBPC PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=1     L=0.5 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* [bias_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, VBPT to VDD
XKBPT VBPT PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=1     L=0.5 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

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
CWD7A D7A  VSS 5f
CWD7B D7B  VSS 5f
CWD9A D9A  VSS 5f
CWD9B D9B  VSS 5f
CWDAA D10A VSS 5f
CWDAB D10B VSS 5f
CWDCA D12A VSS 5f
CWDCB D12B VSS 5f
CWXSS XSS  VSS 5f
CWSWM SWM  VSS 2f
CWNL2 NL2  VSS 2f
CWPDM PDM  VSS 2f
.ends hailin_bias
