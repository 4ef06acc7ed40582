[[rule]]
name = "li.3"
deck = "sky130A.lydrc"
message = "li.3 : min. li spacing : 0.17um
kind = "spacing"
layer = "li1"
kit_um = 0.17
relaxed_um = 0.19
