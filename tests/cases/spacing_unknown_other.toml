[[rule]]
name = "m1.4"
deck = "sky130A.lydrc"
message = "m1.4 : min. m1 enclosure of mcon : 0.03um"
kind = "enclosure"
layer = "mcon"
other = "metal1"
kit_um = 0.03
relaxed_um = 0.03
