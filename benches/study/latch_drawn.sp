* ----------------------------------------------------------------------------
* latch_drawn.sp: GDI stage with a full latch, as first drawn
* ----------------------------------------------------------------------------

.subckt latch_drawn A B VGND VNB VPB VPWR X XN

* B inverter and buffer
xp_bn  bn  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
xn_bn  bn  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_bb  bb  bn  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
xn_bb  bb  bn  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* GDI cells on A
xp_xr  xr  A   bb   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
xn_xr  xr  A   bn   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_xnr xnr A   bn   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
xn_xnr xnr A   bb   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* Cross-coupled restorer
xp_kxnr xnr xr  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_kxnr xnr xr  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_kxr  xr  xnr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_kxr  xr  xnr VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* Output inverters
xp_x   X   xnr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_x   X   xnr VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_xn  XN  xr  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_xn  XN  xr  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

.ends
