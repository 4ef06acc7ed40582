* XOR-XNOR with feedback keepers and output inverters
.SUBCKT hewfet_xor_xnor_1 A B X XN VGND VNB VPB VPWR
* PASS PAIRS
MP1 A B xi VPB sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
MP2 xi A B VPB sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
MN9 A B xni VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN10 xni A B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* STACKS
MN3 xi B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN4 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP7 xni B n2 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MP8 n2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* KEEPERS
MP5 xni xi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.2
MN6 xi xni VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.2
* OUTPUT INVERTERS
MP11 X xni VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN11 X xni VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP12 XN xi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN12 XN xi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS hewfet_xor_xnor_1
