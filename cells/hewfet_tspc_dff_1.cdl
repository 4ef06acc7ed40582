* Q = D at the rising edge of CLK: true single-phase clock flip-flop with weak keepers
.SUBCKT hewfet_tspc_dff_1 CLK D Q VGND VNB VPB VPWR
* STAGE 1, TRANSPARENT WHILE CLK IS LOW
MP1 a D VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
MP2 x CLK a VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
MN1 x D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* x keeper, with a clocked foot of its own
MN7 x y f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
MN8 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* STAGE 2, PRECHARGED WHILE CLK IS LOW
MP3 y CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN2 y x b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN3 b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* y keeper
MN9 y qb b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* STAGE 3, TRANSPARENT WHILE CLK IS HIGH
MP4 qb y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN4 qb CLK c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN5 c y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* qb keepers
MP6 qb Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.35
MN10 qb Q c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
* OUTPUT INVERTER
MP5 Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN6 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS hewfet_tspc_dff_1
