[[rule]]
name = "difftap.2"
deck = "sky130A.lydrc"
message = "difftap.2: min. gate inside areaid.sc width : 0.36um"
kind = "device"
layer = "gate"
kit_um = 0.42
relaxed_um = 0.42
