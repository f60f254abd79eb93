* ============================================================================
* hailin.spice
* Fully differential ADC driver, gain +4
* ============================================================================
* The leaves come from ip/<cell>.spice; this cell only wires them. Instance
* names are short so that device paths stay readable in ngspice's `show`.
.subckt hailin VDD VSS INP INN OUTP OUTN VOCM LP PD

* ---- blocks --------------------------------------------------------------------
XB  VDD VSS VBP VBPC VBPT VBN VBNC VBNT LP PD                           hailin_bias
XN  INP INN VIP VIN OUTP OUTN VSS                                        hailin_fb
X1  VDD VSS VIP VIN O1P O1N VBP VBPC VBPT VBN VBNC VCMFB                 hailin_fc
X2  VDD VSS O1P O1N OUTP OUTN VBP PD                                     hailin_cs
XCM VDD VSS OUTP OUTN VOCM VCMFB VBP VBPC VBPT VBN VBNC VBNT LP PD       hailin_cmfb
.ends hailin
