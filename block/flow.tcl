set lib $::env(LIB)
set out $::env(OUT)
set root [file normalize [file dirname [info script]]/..]
set platform $::env(FLOW_HOME)/platforms/sky130hd
set utilisation [expr {[info exists ::env(UTILISATION)] ? $::env(UTILISATION) : 40}]

switch $lib {
  t8 { set site unithd }
  t7 { set site targe_t7site }
  default { error "LIB must be t8 or t7, not $lib" }
}
set prefix targe_${lib}__
set tap ${prefix}tap_1
file mkdir $out

# netlist
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "$root/.venv/bin/python"}]
exec $python $root/block/slice.py $lib $out/slice.v

# libraries
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
if {$lib eq "t7"} {
  read_lef $root/build/t7/lef/targe_t7site.lef
}
foreach lef [lsort [glob $root/build/$lib/lef/${prefix}*.lef]] {
  read_lef $lef
}
read_liberty $root/build/lib/$lib/${prefix}tt_025C_1v80.lib
read_verilog $out/slice.v
link_design slice_$lib

# floorplan
initialize_floorplan -utilization $utilisation -aspect_ratio 1 -core_space 2.0 -site $site
source $platform/make_tracks.tcl
source $platform/setRC.tcl
set distance [exec $python -c "import tomllib; print(tomllib.load(open('$root/templates/$lib.toml', 'rb'))\['tap'\]\['distance'\])"]
tapcell -distance $distance -tapcell_master $tap

# power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.6 -offset 3.0
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# placement
place_pins -hor_layers met3 -ver_layers met2
global_placement -density [expr {$utilisation / 100.0 + 0.1}]
detailed_placement
report_design_area

# the library has no fill cell, and a one-site tap is a legal filler, so the gaps are filled with taps
filler_placement $tap
check_placement -verbose
write_def $out/3_place.def

# routing
set_routing_layers -signal met1-met5
global_route -allow_congestion -verbose
detailed_route -output_drc $out/5_route_drc.rpt -verbose 1
check_placement

# results
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
write_verilog -include_pwr_gnd $out/6_final_pwr.v
report_design_area
