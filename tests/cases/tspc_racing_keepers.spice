* The first hewfet_tspc_dff_1, whose x and y keepers race the stage that evaluates against them (kit devices as subcircuits)
.SUBCKT hewfet_tspc_dff_1 CLK D Q VGND VNB VPB VPWR
* STAGE 1, TRANSPARENT WHILE CLK IS LOW
XMP1 a D VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 x CLK a VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN1 x D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* x keeper, with a clocked foot of its own
XMN7 x y f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMN8 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* STAGE 2, PRECHARGED WHILE CLK IS LOW
XMP3 y CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN2 y x b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* y keeper
XMN9 y qb b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* STAGE 3, TRANSPARENT WHILE CLK IS HIGH
XMP4 qb y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN4 qb CLK c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 c y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* qb keepers
XMP6 qb Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.35
XMN10 qb Q c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
* OUTPUT INVERTER
XMP5 Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN6 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS hewfet_tspc_dff_1
