* ============================================================================
* hailin_cs.spice
* Second stage: common source with Miller compensation
* ============================================================================
* O1P drives OUTP (inverting). About 27 uA of each side's 200 uA goes into
* the feedback network.
.subckt hailin_cs VDD VSS O1P O1N OUTP OUTN VBP PD

* ---- common source and loads ---------------------------------------------------
* [cs2] share 0.2, gm/Id 8 (lower 11.4), L 2: 200 uA (lower ~73 uA, the network's 27 uA kept); Vgs ~0.85 V holds O1's sink and cascode (DR-4)
XM2P OUTP O1P VSS VSS sky130_fd_pr__nfet_01v8 W=39.8511  L=2 nf=3  ad=7.705 as=7.705 pd=55.455  ps=55.455
* [cs2] share 0.2, gm/Id 8 (lower 11.4), L 2: matched to XM2P
XM2N OUTN O1N VSS VSS sky130_fd_pr__nfet_01v8 W=39.8511  L=2 nf=3  ad=7.705 as=7.705 pd=55.455  ps=55.455
* [load2] share 0, gm/Id 10 (lower 12.7), L 2: 200 uA on VBP (lower 100 uA), 40 fold-source fingers (8.8376 um, 5 uA), Vdsat ~0.18 V (DR-5)
XL2P OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=353.508 L=2 nf=40 ad=52.54 as=52.54 pd=386.126 ps=386.126
* [load2] share 0, gm/Id 10 (lower 12.7), L 2: matched to XL2P
XL2N OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=353.508 L=2 nf=40 ad=52.54 as=52.54 pd=386.126 ps=386.126

* ---- compensation ------------------------------------------------------------------
* [rz] nulling resistor, about 1.2 kohm (~1.9/gm2, gm2 ~1.6 mS): moves the Miller zero into the left half plane
XRZP OUTP CZP VSS sky130_fd_pr__res_high_po_1p41 L=5
XRZN OUTN CZN VSS sky130_fd_pr__res_high_po_1p41 L=5
* [cc] Miller cap 3.0 pF: DM crossover beta*gm1/(2 pi Cc) ~7 MHz with beta ~0.12, gm1 ~1.2 mS
XCCP O1P  CZP sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7
XCCN O1N  CZN sky130_fd_pr__cap_mim_m3_1 W=38.7 L=38.7

* ---- power-down ---------------------------------------------------------------------
* O1P and O1N are held at VSS in power-down, so the common-source devices are
* off and no Miller charge is left to throw the outputs below VSS on release.
* These clamps are the one switch on a signal node; small, so their junction
* adds little to O1.
* [cs_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, PD input inverter
XIPP PDB  PD   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* [cs_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, PD input inverter
XIPN PDB  PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* [cs_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, clamp driver
XIDP PDF  PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* [cs_logic] share 0, gm/Id - (lower -), L 0.15: no-headroom, clamp driver
XIDN PDF  PDB  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* [cs_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, O1P to VSS in power-down
XKOP O1P  PDF  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* [cs_clamp] share 0, gm/Id - (lower -), L 0.5: no-headroom, O1N to VSS in power-down
XKON O1N  PDF  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- estimated wire loads until drawn -----------------------------------------------
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
CWZP CZP  VSS 10f
CWZN CZN  VSS 10f
.ends hailin_cs
