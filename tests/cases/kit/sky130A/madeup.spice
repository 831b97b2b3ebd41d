* Made-up netlists for tests/test_kit.py.

.subckt sky130_fd_sc_hd__madeup_1 S R VGND VNB VPB VPWR
+ X mult=1
X0 X S VGND VNB sky130_fd_pr__nfet_01v8 w=400000u l=150000u
X1 X S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=600000u l=150000u
.ends

.subckt sky130_fd_sc_hd__madeup_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=400000u l=150000u

.subckt sky130_fd_sc_hd__madeup_3 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=400000u l=150000u
.ends
