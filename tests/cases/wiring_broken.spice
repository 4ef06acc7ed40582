* One fault in each subcircuit
.subckt short_line A VGND VPWR
Cw0 A 1e-15
.ends short_line

.subckt long_line A VGND VPWR
Cw0 A VGND 1e-15 m=2
.ends long_line

.subckt non_numeric A VGND VPWR
Cw0 A VGND abc
.ends non_numeric

.subckt negative A VGND VPWR
Cw0 A VGND -1e-18
.ends negative

.subckt infinite A VGND VPWR
Cw0 A VGND 1e999
.ends infinite

.subckt same_net A VGND VPWR
Cw0 A A 1e-15
.ends same_net

.subckt resistor A VGND VPWR
R0 A A__1 10
Cw0 A VGND 1e-15
.ends resistor

.subckt nested A VGND VPWR
Cw0 A VGND 1e-15
.subckt inner B
.ends inner

.subckt empty A VGND VPWR
X0 A VGND VPWR sub
.ends empty

.subckt twice A VGND VPWR
Cw0 A VGND 1e-15
.ends twice

.subckt twice A VGND VPWR
Cw0 A VGND 2e-15
.ends twice

.subckt no_ends A VGND VPWR
Cw0 A VGND 1e-15
