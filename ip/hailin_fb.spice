* ============================================================================
* hailin_fb.spice
* Gain-of-4 feedback network, res_high_po units
* ============================================================================
* Every resistor is built from one unit, sky130_fd_pr__res_high_po_1p41 of
* W 1.41 um and L 20.5 um (about 5.0 kohm at tt), so the gain stays a ratio
* of like shapes at every corner. Groups in series and parallel keep each
* value and lower its mismatch by the square root of the unit count.
*
*   group   value    units            mismatch sigma
*   Rg      5 kohm   2 series x 2     0.19 %
*   Rf      20 kohm  4 series         0.19 %
*   Rsh     5 kohm   3 series x 3     0.13 %
.subckt hailin_fb INP INN VIP VIN OUTP OUTN VSS

* ---------------------------------------------------------------------------
* Rg, input resistors
* ---------------------------------------------------------------------------
* [fb] Rg, 2 series x 2 units: 5 k input resistance; 4 units halve the gain error's share
XRGPA1 INP  GPA  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPA2 GPA  VIP  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPB1 INP  GPB  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPB2 GPB  VIP  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
* [fb] Rg, 2 series x 2 units: as the positive side
XRGNA1 INN  GNA  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNA2 GNA  VIN  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNB1 INN  GNB  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNB2 GNB  VIN  VSS sky130_fd_pr__res_high_po_1p41 L=20.5

* ---------------------------------------------------------------------------
* Rf, feedback resistors
* ---------------------------------------------------------------------------
* [fb] Rf, 4 units in series: gain 4; 20 k per side loads stage 2 lightly
XRFP1  VIP  FP1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFP2  FP1  FP2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFP3  FP2  FP3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFP4  FP3  OUTN VSS sky130_fd_pr__res_high_po_1p41 L=20.5
* [fb] Rf, 4 units in series: as the positive side
XRFN1  VIN  FN1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFN2  FN1  FN2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFN3  FN2  FN3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFN4  FN3  OUTP VSS sky130_fd_pr__res_high_po_1p41 L=20.5

* ---------------------------------------------------------------------------
* Rsh, summing-node shunts (DR-1)
* ---------------------------------------------------------------------------
* Rsh holds the summing nodes near 0.26 V at vicm 0.4 V so the PMOS pair keeps
* its headroom at 1.62 V and -40 C. Its DC current turns any mismatch of Rsh
* into offset (VX / Rsh x Rf per unit of mismatch), so it gets the most units.
* [fb] Rsh, 3 series x 3 units: 5 k to VSS; 9 units for the largest offset term
XRSPA1 VIP  SPA1 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPA2 SPA1 SPA2 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPA3 SPA2 VSS  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPB1 VIP  SPB1 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPB2 SPB1 SPB2 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPB3 SPB2 VSS  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPC1 VIP  SPC1 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPC2 SPC1 SPC2 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPC3 SPC2 VSS  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
* [fb] Rsh, 3 series x 3 units: as the positive side
XRSNA1 VIN  SNA1 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNA2 SNA1 SNA2 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNA3 SNA2 VSS  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNB1 VIN  SNB1 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNB2 SNB1 SNB2 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNB3 SNB2 VSS  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNC1 VIN  SNC1 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNC2 SNC1 SNC2 VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNC3 SNC2 VSS  VSS sky130_fd_pr__res_high_po_1p41 L=20.5

* ---------------------------------------------------------------------------
* Wire loads, estimated until drawn
* ---------------------------------------------------------------------------
* The summing nodes now reach six unit ends across a larger array: 20 fF a side.
CWVIP  VIP  VSS  20f
CWVIN  VIN  VSS  20f
.ends hailin_fb
