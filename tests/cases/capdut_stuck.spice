* capdut_stuck: capdut with the output tied to ground, so the output never switches.
.subckt capdut_stuck A VGND VNB VPB VPWR X
C1 A VGND 2f
V1 X VGND 0
.ends capdut_stuck
