* Ports split over a continuation line
.SUBCKT floorplan_demo A B
+ Y VGND VPWR
.ENDS floorplan_demo
