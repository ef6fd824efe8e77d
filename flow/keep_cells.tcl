# dont_touch on the cells that the RTL marks keep

# kept cells of the RTL as read, before synthesis
set design $::env(DESIGN_NAME)
set source [open $::env(RESULTS_DIR)/1_1_yosys_canonicalize.rtlil]
set module ""
set keep 0
set kept {}
while {[gets $source line] >= 0} {
  if {[regexp {^module \\(\S+)} $line -> module]} continue
  if {$module ne $design} continue
  if {[regexp {^\s*attribute \\keep } $line]} {
    set keep 1
  } elseif {[regexp {^\s*cell \\(\S+) \\(\S+)} $line -> master name]} {
    if {$keep} { lappend kept $name $master }
    set keep 0
  } elseif {![regexp {^\s*attribute } $line]} {
    set keep 0
  }
}
close $source

if {[llength $kept] == 0} { error "no kept cells found in the RTL of $design" }

# loads on a net, ports included
proc load_count {net} {
  set count 0
  foreach iterm [$net getITerms] {
    if {[$iterm isInputSignal]} { incr count }
  }
  foreach bterm [$net getBTerms] {
    if {[$bterm getIoType] eq "OUTPUT"} { incr count }
  }
  return $count
}

# The Liberty's default_max_fanout. OpenROAD's dont_touch also freezes a cell's nets, and a net
# over this limit must be buffered (RST_N reaches 14 or more pins, the latch gate 9), so a kept
# cell on such a net stays touchable. Most of these are latches, which have no other size in
# the kit, and the final check finds any kept cell that a repair changed. The choice is made
# before placement and listed, so that cts_repair.tcl repeats it after the buffering.
set fanout_limit 8

# check, mark and list for the final check
set block [ord::get_db_block]
set list [open $::env(REPORTS_DIR)/kept_cells.txt w]
set touchable {}
foreach {name master} $kept {
  set inst [$block findInst [string map {[ \\[ ] \\]} $name]]
  if {$inst eq "NULL"} { error "kept cell $name was removed by synthesis" }
  set found [[$inst getMaster] getName]
  if {$found ne $master} { error "kept cell $name is $found after synthesis, not $master" }

  set crowded 0
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {[$iterm isInputSignal] && $net ne "NULL" && [load_count $net] > $fanout_limit} {
      set crowded 1
    }
  }
  if {$crowded} {
    lappend touchable $name
    puts $list "$name $master free"
  } else {
    $inst setDoNotTouch 1
    puts $list "$name $master dont_touch"
  }
}
close $list
puts "[expr {[llength $kept] / 2}] kept cells, [llength $touchable] on nets over the fanout limit\
  left without dont_touch: [join $touchable]"
