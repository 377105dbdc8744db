* ----------------------------------------------------------------------------
* kit_pair.sp: the kit's xor2_1 and xnor2_1 side by side
* ----------------------------------------------------------------------------

* The two kit schematics come from the kit's own SPICE file, which the study
* driver includes from PDK_ROOT.

.subckt kit_pair A B VGND VNB VPB VPWR X XN
xxor  A B VGND VNB VPB VPWR X  sky130_fd_sc_hd__xor2_1
xxnor A B VGND VNB VPB VPWR XN sky130_fd_sc_hd__xnor2_1
.ends
