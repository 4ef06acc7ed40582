* Well and substrate ties; the n-well is tied to VPWR and the substrate to VGND inside the cell
.SUBCKT hewfet_tap_1 VGND VPWR
.ENDS hewfet_tap_1
