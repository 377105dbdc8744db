* ----------------------------------------------------------------------------
* kit_cells.spice: port lists of the settle bench's kit cells, for the tests
* ----------------------------------------------------------------------------
* The receiver lists VPWR before its input, so a writer that assumes the
* driver's order puts the wrong net on a port.

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends

.subckt sky130_fd_sc_hd__inv_1 VPWR A VGND VNB VPB
+ Y
.ends
