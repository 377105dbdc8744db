* ----------------------------------------------------------------------------
* kit_cells.spice: made-up kit subcircuits for the comparison bench
* ----------------------------------------------------------------------------
* case__xnor2_1 lists B before A and continues its port list on a second line.

.subckt case__xor2_1 A B VGND VNB VPB VPWR X
.ends

.subckt case__xnor2_1 B A VGND VNB
+ VPB VPWR Y
.ends

.subckt case__extra A B C VGND VNB VPB VPWR X
.ends
