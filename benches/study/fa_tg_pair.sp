* ----------------------------------------------------------------------------
* fa_tg_pair.sp: fa_tg with xnr from two GDI cells, as tg_pair
* ----------------------------------------------------------------------------

.subckt fa_tg_pair A B CIN VGND VNB VPB VPWR COUT SUM

* A, B and CIN inverters, B buffer
xp_an   an    A     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_an   an    A     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_bn   bn    B     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_bn   bn    B     VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_bb   bb    bn    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_bb   bb    bn    VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_cn   cn    CIN   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_cn   cn    CIN   VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* xr = A ? bn : bb
xp_xr1  xr    A     bb    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_xr1  xr    A     bn    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_xr0  xr    an    bn    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_xr0  xr    an    bb    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* xnr = A ? bb : bn, switched by A and an with xr
xp_xnr1 xnr   A     bn    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_xnr1 xnr   A     bb    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_xnr0 xnr   an    bb    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_xnr0 xnr   an    bn    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* sumn = CIN ? xr : xnr
xp_s1   sumn  CIN   xnr   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_s1   sumn  CIN   xr    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_s0   sumn  cn    xr    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_s0   sumn  cn    xnr   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* coutn = xr ? cn : an
xp_c1   coutn xr    an    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_c1   coutn xr    cn    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_c0   coutn xnr   cn    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_c0   coutn xnr   an    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* Output inverters
xp_sum  SUM   sumn  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_sum  SUM   sumn  VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_cout COUT  coutn VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_cout COUT  coutn VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

.ends
