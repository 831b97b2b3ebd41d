* nomodel: instantiates a model the kit does not have, so ngspice fails.
.subckt nomodel A VGND VNB VPB VPWR X
X0 A VGND VGND VNB nomodel_xyz w=1 l=1
E1 X VGND A VGND 1
.ends nomodel
