# virtual clock periods in ns, and the share of the period given to the ports' input and output delays
set periods {tt 2.0 ss 3.0}
set io_share 0.2

set lib $::env(LIB)
set corner $::env(CORNER)
set out $::env(OUT)
set root [file normalize [file dirname [info script]]/..]

switch $corner {
  tt { set pvt tt_025C_1v80 }
  ss { set pvt ss_100C_1v60 }
  default { error "CORNER must be tt or ss, not $corner" }
}
set prefix targe_${lib}__
set period [dict get $periods $corner]
set io_delay [format %.4g [expr {$io_share * $period}]]

# design
read_db $out/6_final.odb
read_liberty $root/build/lib/$lib/${prefix}${pvt}.lib

# parasitics
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
set guides 0
foreach net [[ord::get_db_block] getNets] {
  incr guides [llength [$net getGuides]]
}
if {$guides > 0} {
  estimate_parasitics -global_routing
  set parasitics global_routing
} else {
  estimate_parasitics -placement
  set parasitics placement
}

# constraints
# the slice has no flip-flops, so every path runs from an input port to an output port on a
# virtual clock
create_clock -name vclk -period $period
set inputs [all_inputs]
set_input_delay $io_delay -clock vclk $inputs
set_output_delay $io_delay -clock vclk [all_outputs]
set driver ${prefix}inv_1
set load 0.005
set_driving_cell -lib_cell $driver -pin Y $inputs
set_load $load [all_outputs]

# results
puts "sta: lib $lib corner $corner pvt $pvt"
puts "sta: period $period"
puts "sta: io_delay $io_delay"
puts "sta: parasitics $parasitics"
puts "sta: driving_cell $driver"
puts "sta: output_load_pf $load"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -violators
puts "sta: setup_slack [format %.4f [worst_slack -max]]"
puts "sta: hold_slack [format %.4f [worst_slack -min]]"
