* ----------------------------------------------------------------------------
* kit_fa.sp: the kit's fa_1 in the study's port order
* ----------------------------------------------------------------------------

* The kit schematic comes from the kit's own SPICE file, which the study
* driver includes from PDK_ROOT. Its port order is already the study's.

.subckt kit_fa A B CIN VGND VNB VPB VPWR COUT SUM
xfa A B CIN VGND VNB VPB VPWR COUT SUM sky130_fd_sc_hd__fa_1
.ends
