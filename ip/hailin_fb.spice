* hailin_fb: gain-of-4 feedback network of hailin, res_high_po units.
* Ports: INP INN (chip inputs), VIP VIN (summing nodes, first-stage gates),
*        OUTP OUTN (amplifier outputs), VSS (substrate of the resistors).
* OUTP - OUTN = +(Rf/Rg)(INP - INN) = +4 (INP - INN): Rf ties VIP to OUTN and
* VIN to OUTP. Every resistor is one unit, sky130_fd_pr__res_high_po_1p41,
* W = 1.41 um, L = 20.5 um (about 5.0 kohm at tt): Rg = 1 unit, Rf = 4 units
* in series, Rsh = 1 unit. Equal units keep the gain a ratio of like shapes.
.subckt hailin_fb INP INN VIP VIN OUTP OUTN VSS
* [fb] Rg, 1 unit: sets the input resistance (5 k) and, with Rf, the gain
XRGP INP VIP VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGN INN VIN VSS sky130_fd_pr__res_high_po_1p41 L=20.5
* [fb] Rf, 4 units in series: gain 4; 20 k per side loads stage 2 lightly
XRFP1 VIP FP1 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFP2 FP1 FP2 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFP3 FP2 FP3 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFP4 FP3 OUTN VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFN1 VIN FN1 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFN2 FN1 FN2 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFN3 FN2 FN3 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFN4 FN3 OUTP VSS sky130_fd_pr__res_high_po_1p41 L=20.5
* [fb] Rsh, 1 unit to VSS (DR-1): pulls the summing nodes down to about
* 0.26 V at vicm 0.4 V (1 k source) and VOCM 0.8 V, so the PMOS pair and
* its tail keep headroom at 1.62 V and -40 C; noise gain 1 + Rf/(Rg+Rs || Rsh)
* is about 8.3 in exchange.
XRSP VIP VSS VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSN VIN VSS VSS sky130_fd_pr__res_high_po_1p41 L=20.5
* estimated wire loads until drawn: summing nodes run to the pair's gates
CWVIP VIP VSS 10f
CWVIN VIN VSS 10f
.ends hailin_fb
