# Timing repair after the tree, moved here by SKIP_CTS_REPAIR_TIMING so that it runs with the
# kept cells marked again (release_kept_cells.tcl freed them for the tree builder).
set listing [open $::env(REPORTS_DIR)/kept_cells.txt]
foreach {name master mark} [read $listing] {
  if {$mark eq "dont_touch"} {
    [[ord::get_db_block] findInst [string map {[ \\[ ] \\]} $name]] setDoNotTouch 1
  }
}
close $listing

repair_timing_helper

set result [catch { detailed_placement } message]
if {$result != 0} {
  save_progress 4_1_error
  error "Detailed placement failed after repair: $message"
}
check_placement -verbose
