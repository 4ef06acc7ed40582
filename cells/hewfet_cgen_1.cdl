* X = majority(A, B, C): mirror majority gate and output inverter
.SUBCKT hewfet_cgen_1 A B C X VGND VNB VPB VPWR
* PULL-UP
MP1 p3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MP2 VPWR A p3 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MP3 p3 C mb VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MP4 mb A p6 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MP5 p6 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* PULL-DOWN
MN1 n3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 VGND A n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN3 n3 C mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN4 mb A n6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN5 n6 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* OUTPUT INVERTER
MP6 VPWR mb X VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN6 VGND mb X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS hewfet_cgen_1
