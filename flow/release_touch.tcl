# The power grid's global connections skip dont_touch cells, so the mark is lifted for them
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 0
}
