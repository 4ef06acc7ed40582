[[rule]]
name = "difftap.1"
deck = "sky130A.lydrc"
message = "difftap.1 : min. difftap width : 0.15um"
layer = "difftap"
kit_um = 0.15
relaxed_um = 0.17
