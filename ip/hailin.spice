* hailin: fully differential ADC driver, gain +4, top cell (not a listed leaf).
* Ports: VDD VSS supply (1.62-1.98 V); INP INN inputs; OUTP OUTN outputs,
* 0.4-1.2 V each into 2 pF; VOCM output common-mode reference (a gate only).
* OUTP - OUTN = +4 (INP - INN). The leaves are supplied by signoff from
* ip/<cell>.spice; this file only wires them.
.subckt hailin VDD VSS INP INN OUTP OUTN VOCM
* instance names are kept short so that device paths stay readable in ngspice's
* `show` (benches/op.sp): XB bias, XN network, X1 first stage, X2 second stage,
* XCM common-mode feedback
XB VDD VSS VBP VBPC VBPT VBN VBNC VBNT hailin_bias
XN INP INN VIP VIN OUTP OUTN VSS hailin_fb
X1 VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB hailin_fc
X2 VDD VSS O1P O1N OUTP OUTN VBP hailin_cs
XCM VDD VSS OUTP OUTN VOCM VCMFB VBNT hailin_cmfb
.ends hailin
