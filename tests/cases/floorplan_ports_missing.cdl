* A deck with a different cell only
.SUBCKT floorplan_other A Y VGND VPWR
.ENDS floorplan_other
