* Fill of 2 sites: rails, n-well and implants with no devices
.SUBCKT hewfet_fill_2 VGND VNB VPB VPWR
.ENDS hewfet_fill_2
