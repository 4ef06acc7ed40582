* Y = !((A1 & A2) | B1)
.SUBCKT hewfet_aoi21_1 A1 A2 B1 Y VGND VNB VPB VPWR
MPA2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
MPA1 VPWR A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
MPB1 p1 B1 Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
MNA2 VGND A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNA1 n1 A1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS hewfet_aoi21_1
