+ A VGND 1e-15
.subckt first A VGND
.ends first
