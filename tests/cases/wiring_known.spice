* Hand-written netlist with known wiring
.subckt other A Y VGND VPWR
Cw0 A Y 9e-15
.ends other

.subckt known A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 A Y 1e-15
Cw1 A VGND 2.5e-16
Cw2 Y VPWR 0.5f
Cw3 VGND VPWR 4e-15
Cw4 VNB VPB 3e-15
Cw5 Y 0 125a
Cw6 A n1 2e-16
Cw7 VGND 0 1e-15
.ends known

.subckt pair A Y VGND VPWR
Cw0 A Y 1e-15
.ends pair

.subckt unused A Y VGND VPWR
Cw0 A VGND 1e-15
.ends unused

.subckt odd_names A VGND VPWR
Cw0 A x1/n.a 3e-16
.ends odd_names

.subckt clash A VGND VPWR
Cw0 A X 1e-16
Cw1 A x 1e-16
.ends clash

.subckt tap VGND VNB VPB VPWR
Cw0 VGND VNB 1e-15
.ends tap

.SUBCKT upper A VGND VPWR
CW0 A VGND 1E-15
.ENDS upper

.subckt continued A
+ VGND VPWR
Cw0 A
* a comment inside a continued line
+ VGND
+ 1e-15
.ends continued
