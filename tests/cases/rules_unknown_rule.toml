[[rule]]
name = "difftap.99"
deck = "sky130A.lydrc"
message = "difftap.99 : min. difftap width : 0.15um"
kind = "width"
layer = "difftap"
kit_um = 0.15
relaxed_um = 0.17
