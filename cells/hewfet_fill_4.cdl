* Fill of 4 sites: rails, n-well and implants with no devices
.SUBCKT hewfet_fill_4 VGND VNB VPB VPWR
.ENDS hewfet_fill_4
