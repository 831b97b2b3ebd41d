* capdut: an ideal 2 fF capacitor as the device under test (hand calculation in tests/test_spice.py).
* The input pin A is the capacitor; the output X follows A through an ideal buffer, so the output switches.
.subckt capdut A VGND VNB VPB VPWR X
C1 A VGND 2f
E1 X VGND A VGND 1
.ends capdut
