* Y = !A
.SUBCKT hewfet_inv_1 A Y VGND VNB VPB VPWR
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS hewfet_inv_1
