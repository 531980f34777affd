set out $::env(OUT)
read_db $out/6_final.odb
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set um2 [expr {double($dbu) * $dbu}]

# areas
set core [$block getCoreArea]
set die [$block getDieArea]
set logic 0.0
set taps 0.0
set count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {[$master getWidth] * [$master getHeight] / $um2}]
  if {[string match *tap_1 [$master getName]]} {
    set taps [expr {$taps + $area}]
  } else {
    set logic [expr {$logic + $area}]
    incr count
  }
}
set core_area [expr {[$core dx] * [$core dy] / $um2}]

puts "figures: core_width_um [format %.3f [expr {[$core dx] / double($dbu)}]]"
puts "figures: core_height_um [format %.3f [expr {[$core dy] / double($dbu)}]]"
puts "figures: core_area_um2 [format %.4f $core_area]"
puts "figures: die_area_um2 [format %.4f [expr {[$die dx] * [$die dy] / $um2}]]"
puts "figures: logic_cells $count"
puts "figures: logic_area_um2 [format %.4f $logic]"
puts "figures: tap_area_um2 [format %.4f $taps]"
puts "figures: rows [llength [$block getRows]]"
