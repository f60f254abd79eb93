* ============================================================================
* hailin_fb.spice
* Gain-of-4 feedback network, res_high_po units
* ============================================================================
* Every resistor is built from one unit, sky130_fd_pr__res_high_po_1p41 of
* W 1.41 um and L 20.5 um (about 5.0 kohm at tt), so the gain stays a ratio
* of like shapes at every corner. Groups in series and parallel keep each
* value and lower its mismatch by the square root of the unit count. A unit's
* sigma is 0.43 % (0.38 % from its body, 0.24 % from its heads).
*
*   group   value    units                  mismatch sigma
*   Rg      5 kohm   4 series x 4 (16)      0.11 %
*   Rf      20 kohm  8 series x 2 (16)      0.11 %
*   Rsh     5 kohm   4 series x 4 (16)      0.11 %
*
* The input CM reaches the output through the groups' P/N mismatch, weighted
* about 0.6 Gg, 0.4 Gsh and 0.4 Gf over Gf, so Rg and Rsh set the CMRR.
.subckt hailin_fb INP INN VIP VIN OUTP OUTN VSS

* ---------------------------------------------------------------------------
* Rg, input resistors
* ---------------------------------------------------------------------------
* [fb] Rg, 4 series x 4 units: 5 k input resistance; 16 units for the CMRR's largest term
XRGPA1  INP   GPA1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPA2  GPA1  GPA2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPA3  GPA2  GPA3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPA4  GPA3  VIP   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPB1  INP   GPB1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPB2  GPB1  GPB2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPB3  GPB2  GPB3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPB4  GPB3  VIP   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPC1  INP   GPC1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPC2  GPC1  GPC2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPC3  GPC2  GPC3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPC4  GPC3  VIP   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPD1  INP   GPD1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPD2  GPD1  GPD2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPD3  GPD2  GPD3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGPD4  GPD3  VIP   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
* [fb] Rg, 4 series x 4 units: as the positive side
XRGNA1  INN   GNA1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNA2  GNA1  GNA2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNA3  GNA2  GNA3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNA4  GNA3  VIN   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNB1  INN   GNB1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNB2  GNB1  GNB2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNB3  GNB2  GNB3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNB4  GNB3  VIN   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNC1  INN   GNC1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNC2  GNC1  GNC2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNC3  GNC2  GNC3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGNC4  GNC3  VIN   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGND1  INN   GND1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGND2  GND1  GND2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGND3  GND2  GND3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRGND4  GND3  VIN   VSS sky130_fd_pr__res_high_po_1p41 L=20.5

* ---------------------------------------------------------------------------
* Rf, feedback resistors
* ---------------------------------------------------------------------------
* [fb] Rf, 8 series x 2 units: gain 4; 20 k per side loads stage 2 lightly
XRFPA1  VIP   FPA1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPA2  FPA1  FPA2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPA3  FPA2  FPA3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPA4  FPA3  FPA4  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPA5  FPA4  FPA5  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPA6  FPA5  FPA6  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPA7  FPA6  FPA7  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPA8  FPA7  OUTN  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPB1  VIP   FPB1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPB2  FPB1  FPB2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPB3  FPB2  FPB3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPB4  FPB3  FPB4  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPB5  FPB4  FPB5  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPB6  FPB5  FPB6  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPB7  FPB6  FPB7  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFPB8  FPB7  OUTN  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
* [fb] Rf, 8 series x 2 units: as the positive side
XRFNA1  VIN   FNA1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNA2  FNA1  FNA2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNA3  FNA2  FNA3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNA4  FNA3  FNA4  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNA5  FNA4  FNA5  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNA6  FNA5  FNA6  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNA7  FNA6  FNA7  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNA8  FNA7  OUTP  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNB1  VIN   FNB1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNB2  FNB1  FNB2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNB3  FNB2  FNB3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNB4  FNB3  FNB4  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNB5  FNB4  FNB5  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNB6  FNB5  FNB6  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNB7  FNB6  FNB7  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRFNB8  FNB7  OUTP  VSS sky130_fd_pr__res_high_po_1p41 L=20.5

* ---------------------------------------------------------------------------
* Rsh, summing-node shunts (DR-1)
* ---------------------------------------------------------------------------
* Rsh holds the summing nodes near 0.26 V at vicm 0.4 V so the PMOS pair keeps
* its headroom at 1.62 V and -40 C. Its DC current turns any mismatch of Rsh
* into offset (VX / Rsh x Rf per unit of mismatch), and the input CM into a
* differential output.
* [fb] Rsh, 4 series x 4 units: 5 k to VSS; 16 units for the offset and the CMRR
XRSPA1  VIP   SPA1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPA2  SPA1  SPA2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPA3  SPA2  SPA3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPA4  SPA3  VSS   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPB1  VIP   SPB1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPB2  SPB1  SPB2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPB3  SPB2  SPB3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPB4  SPB3  VSS   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPC1  VIP   SPC1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPC2  SPC1  SPC2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPC3  SPC2  SPC3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPC4  SPC3  VSS   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPD1  VIP   SPD1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPD2  SPD1  SPD2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPD3  SPD2  SPD3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSPD4  SPD3  VSS   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
* [fb] Rsh, 4 series x 4 units: as the positive side
XRSNA1  VIN   SNA1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNA2  SNA1  SNA2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNA3  SNA2  SNA3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNA4  SNA3  VSS   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNB1  VIN   SNB1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNB2  SNB1  SNB2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNB3  SNB2  SNB3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNB4  SNB3  VSS   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNC1  VIN   SNC1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNC2  SNC1  SNC2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNC3  SNC2  SNC3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSNC4  SNC3  VSS   VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSND1  VIN   SND1  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSND2  SND1  SND2  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSND3  SND2  SND3  VSS sky130_fd_pr__res_high_po_1p41 L=20.5
XRSND4  SND3  VSS   VSS sky130_fd_pr__res_high_po_1p41 L=20.5

* ---------------------------------------------------------------------------
* Wire loads, estimated until drawn
* ---------------------------------------------------------------------------
* The summing nodes reach ten unit ends across the array: 30 fF a side.
CWVIP  VIP  VSS  30f
CWVIN  VIN  VSS  30f
.ends hailin_fb
