# Routed controller area and register places

read_db $::env(RESULTS_DIR)/6_final.odb

# Report the cell area
report_design_area

# List every register with the centre of its cell, in um
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]
puts "registers: begin"
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {![$master isSequential]} {
    continue
  }
  set box [$instance getBBox]
  set x [expr {([$box xMin] + [$box xMax]) / 2.0 / $unit}]
  set y [expr {([$box yMin] + [$box yMax]) / 2.0 / $unit}]
  puts [format "register: %s %s %.3f %.3f" [$instance getName] [$master getName] $x $y]
}
puts "registers: end"
