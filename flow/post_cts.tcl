# SDC_FILE is unset in this step, so the SDC comes under a name of our own
set ::clock_tree_built 1

# ckc's output buffer, released for the tree (pre_cts.tcl), is held again
set buffer [[[[ord::get_db_block] findNet ckc] getFirstOutput] getInst]
if {[[$buffer getMaster] getName] ne "sg13g2_buf_2"} {
  error "leaps: the clock tree changed ckc's output buffer"
}
$buffer setDoNotTouch 1

source $::env(LEAPS_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
