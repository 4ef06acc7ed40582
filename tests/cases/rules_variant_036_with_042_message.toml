[[rule]]
name = "difftap.2"
deck = "sky130A.lydrc"
message = "difftap.2: min. gate (exempt areaid.sc) width : 0.42um"
kind = "device"
layer = "gate"
kit_um = 0.36
relaxed_um = 0.42
