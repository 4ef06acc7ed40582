[[rule]]
name = "li.1"
deck = "sky130A.lydrc"
message = "li.1 : min. li width : 0.17um"
kind = "width"
layer = "locali"
kit_um = 0.17
relaxed_um = 0.17
