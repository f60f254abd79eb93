* run at tt
Iin 0 A DC 1u AC 1
XR A 0 0 sky130_fd_pr__res_high_po_1p41 L=20.5
