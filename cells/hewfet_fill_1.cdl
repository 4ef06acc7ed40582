* Fill of 1 site: rails, n-well and implants with no devices
.SUBCKT hewfet_fill_1 VGND VNB VPB VPWR
.ENDS hewfet_fill_1
