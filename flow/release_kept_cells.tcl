# global_connect skips dont_touch cells and the tree builder cannot buffer in front of them, so
# the kept cells are released for the power grid and the clock tree. keep_cells.tcl (after the
# grid) and cts_repair.tcl (after the tree) mark them again.
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 0
}
