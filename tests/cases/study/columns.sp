* ----------------------------------------------------------------------------
* columns.sp: small decks for the column and break count
* ----------------------------------------------------------------------------

* Two inverters on shared rails: one strip per row
.subckt inverter_pair A B VGND VNB VPB VPWR Y Z
xp_y Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_y Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_z Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_z Z B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends

* NAND2: parallel pfets, series nfets
.subckt nand2 A B VGND VNB VPB VPWR Y
xp_a Y   A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xp_b Y   B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_a Y   A mid  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn_b mid B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends

* Three inverters on shared rails: four odd nets in each row
.subckt inverter_three A B C VGND VNB VPB VPWR X Y Z
xp_x X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_x X A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_y Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_y Y B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_z Z C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_z Z C VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends

* Two pass gates on unrelated nets: two parts in each row
.subckt pass_pair A B C D G H VNB VPB
xp_ab A G B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_ab A H B VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_cd C H D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_cd C G D VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends

* Only the p row needs a break: the pfets are three inverters, the nfets a chain
.subckt p_break A B C VGND VNB VPB VPWR X Y Z
xp_x X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xp_y Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xp_z Z C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_x X A m1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn_y m1 B m2  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn_z m2 C VGND VNB sky130_fd_pr__nfet_01v8    w=0.42 l=0.15
.ends

* Only the n row needs a break
.subckt n_break A B C VGND VNB VPB VPWR X Y Z
xp_x X A m1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xp_y m1 B m2  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xp_z m2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_x X A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn_y Y B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xn_z Z C VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends

* Two widths of pfet: one step
.subckt inverter_wide A B VGND VNB VPB VPWR Y Z
xp_y Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.80 l=0.15
xn_y Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_z Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_z Z B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends

* The three inverters with the nfet of Z left out
.subckt missing_device A B C VGND VNB VPB VPWR X Y Z
xp_x X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_x X A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_y Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_y Y B VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
xp_z Z C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

* A device line cut short
.subckt garbled A VGND VNB VPB VPWR Y
xp_y Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42
xn_y Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends

* A width that is not a number
.subckt width_garbled A VGND VNB VPB VPWR Y
xp_y Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.4z l=0.15
xn_y Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends

* An nfet body on a signal
.subckt body_on_signal A VGND VNB VPB VPWR Y
xp_y Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_y Y A VGND Y   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
.ends

* A .subckt with no .ends
.subckt unclosed A VGND VNB VPB VPWR Y
xp_y Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn_y Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
