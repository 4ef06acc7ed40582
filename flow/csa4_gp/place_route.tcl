# Run from the project root: openroad -exit -no_init flow/csa4_gp/place_route.tcl
set out build/csa4_gp
file mkdir $out
set_thread_count 2

# Wall time of each step, for the budget
set mark [clock milliseconds]
proc finished {step} {
    global mark
    set now [clock milliseconds]
    puts [format "step %-10s %6.2f s" $step [expr {($now - $mark) / 1000.0}]]
    set mark $now
}

# LIBRARY AND NETLIST
read_lef $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
foreach lef [lsort [glob build/lef/hewfet_*.lef]] {
    read_lef $lef
}
read_verilog flow/csa4_gp/csa4_gp.v
link_design csa4_gp
finished read

# FLOORPLAN
# Eight rows of unithddbl, 90 sites wide, with room around the core for the pins and the grid
initialize_floorplan -site unithddbl \
    -die_area {0 0 52.44 54.40} \
    -core_area {5.52 5.44 46.92 48.96}
make_tracks
place_pins -hor_layers met3 -ver_layers met2
finished floorplan

# TAPS
# The tap slice also ends every row. Taps 14 um apart keep every device within the
# kit's 15 um of a tie on both wells.
tapcell -tapcell_master hewfet_tap_1 -endcap_master hewfet_tap_1 -distance 14
finished taps

# POWER
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.8 -offset 4.6
add_pdn_connect -grid core -layers {met1 met4}
pdngen
finished power

# PLACEMENT
global_placement -density 0.6
detailed_placement
filler_placement {hewfet_fill_4 hewfet_fill_2 hewfet_fill_1}
check_placement -verbose
finished placement

# ROUTING
set_routing_layers -signal met1-met4
global_route
finished global
detailed_route -or_seed 1 \
    -output_drc $out/route_drc.rpt
finished detailed

write_db $out/final.odb
write_def $out/final.def
write_verilog $out/final.v
finished write
