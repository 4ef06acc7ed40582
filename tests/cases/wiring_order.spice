* Two signal nets, the larger first and then second
.subckt larger_first P Q VGND VPWR
Cw0 P VGND 2e-15
Cw1 Q VGND 1e-15
.ends larger_first

.subckt larger_second P Q VGND VPWR
Cw0 P VGND 1e-15
Cw1 Q VGND 2e-15
.ends larger_second

.subckt equal P Q VGND VPWR
Cw0 Q VGND 1e-15
Cw1 P VGND 1e-15
.ends equal
