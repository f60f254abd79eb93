* ============================================================================
* cells.spice
* Two small cells for the document quote tests
* ============================================================================
.subckt cell_a VDD VSS A B
* [pair] share 0.07, gm/Id 16.5, L 1: 70 uA, 48 fingers
XM1 A B VDD VDD sky130_fd_pr__pfet_01v8 W=492.854 L=1 nf=48 ad=1 as=1 pd=1 ps=1
* [tail] share 0.07, gm/Id 14, L 2: matched, 70 uA at rest
XM2 B A VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=1 as=1 pd=1 ps=1
.ends cell_a
