# every instance and signal net of the simulated netlist stays as it is
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  $inst setDoNotTouch 1
}
foreach net [$block getNets] {
  if {[$net getSigType] in {SIGNAL CLOCK}} {
    $net setDoNotTouch 1
  }
}
