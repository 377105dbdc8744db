* ----------------------------------------------------------------------------
* tg_pair.sp: two GDI cells per node, gates on A and its inverse
* ----------------------------------------------------------------------------

* Each node is driven by a GDI cell on A and one on an, so a pfet and an
* nfet pass every level and the node swings rail to rail with no latch.

.subckt tg_pair A B VGND VNB VPB VPWR X XN

* A inverter, B inverter and buffer
xp_an  an  A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.80 l=0.15
xn_an  an  A   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_bn  bn  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.80 l=0.15
xn_bn  bn  B   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_bb  bb  bn  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.80 l=0.15
xn_bb  bb  bn  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* xr = A ? bn : bb
xp_xr1  xr  A   bb   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_xr1  xr  A   bn   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_xr0  xr  an  bn   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_xr0  xr  an  bb   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* xnr = A ? bb : bn
xp_xnr1 xnr A   bn   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_xnr1 xnr A   bb   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_xnr0 xnr an  bb   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_xnr0 xnr an  bn   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* Output inverters
xp_x   X   xnr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
xn_x   X   xnr VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_xn  XN  xr  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_xn  XN  xr  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

.ends
