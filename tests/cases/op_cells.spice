* test input: leaf netlists in the form signoff writes cells.spice, every finger 1 um x 1 um (written for tests/test_post_op.py)
.subckt hailin_fc VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB
XMT  TAIL VBPT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=64 L=1 nf=64
XM1P FP   VIP   TAIL TAIL sky130_fd_pr__pfet_01v8 W=48 L=1 nf=48
XM1N FN   VIN   TAIL TAIL sky130_fd_pr__pfet_01v8 W=48 L=1 nf=48
XMSP SP   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 W=24 L=1 nf=24
XMSN SN   VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 W=24 L=1 nf=24
XMFP FP   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=20
XMFN FN   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=20
XMKP FP   VCMFB VSS  VSS  sky130_fd_pr__nfet_01v8 W=20 L=1
+ nf=20
XMKN FN   VCMFB VSS  VSS  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=20
.ends hailin_fc
.subckt hailin_bias VDD VSS VBP VBPC VBPT VBN VBNC VBNT
XM1  VN   VN    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XRPT PT   VBPT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2
XRP  PRP  VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XRN  NRN  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1  VR   VSS   VSS       sky130_fd_pr__res_high_po_1p41 L=61.2
.ends hailin_bias
.subckt hailin_cs VDD VSS O1P O1N OUTP OUTN VBP
XM2P OUTP O1P   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XL2P OUTP VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 W=35 L=1 nf=35
XL2N OUTN VBP   VDD  VDD  sky130_fd_pr__pfet_01v8 W=35 L=1 nf=35
.ends hailin_cs
.subckt hailin_cmfb VDD VSS OUTP OUTN VOCM VCMFB VBNT
XM1  A    B     C    VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XD   XDX  VCMFB VSS  VSS  sky130_fd_pr__nfet_01v8 W=20 L=1 nf=20
XET  CT   VTL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=8 L=1 nf=8
XTL  CTR  VTL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
.ends hailin_cmfb
