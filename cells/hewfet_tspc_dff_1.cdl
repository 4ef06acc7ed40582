* Q = D at the rising edge of CLK: true single-phase clock flip-flop whose keepers never oppose a stage that evaluates
.SUBCKT hewfet_tspc_dff_1 CLK D Q VGND VNB VPB VPWR
* STAGE 1, TRANSPARENT WHILE CLK IS LOW
MP1 a D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MP2 x CLK a VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN1 x D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* x keeper, fed by its own inverter and footed by stage 2's clocked device
MP7 xb x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN11 xb x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN7 x xb b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* STAGE 2, PRECHARGED WHILE CLK IS LOW
MP3 y CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN2 y x b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN3 b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* y keeper, gated by c, which MN5 holds low while y is high
MN9 y c b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* STAGE 3, TRANSPARENT WHILE CLK IS HIGH
MP4 qb y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN4 qb CLK c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN5 c y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* qb keepers, the pull-up cut off while CLK is high
MP9 e CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MP6 qb Q e VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.35
MN10 qb Q c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
* OUTPUT INVERTER
MP5 Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MN6 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS hewfet_tspc_dff_1
