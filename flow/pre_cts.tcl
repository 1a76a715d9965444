# the ckc mask can map to a nand and an inverter, and repair_clock_inverters
# then moves ckc's output buffer to a clone of that clock inverter, which a
# dont_touch instance refuses. The buffer is released for the tree and held
# again in post_cts.tcl
set driver [[[ord::get_db_block] findNet ckc] getFirstOutput]
if {$driver eq "NULL"} {
  error "leaps: nothing drives ckc"
}
[$driver getInst] setDoNotTouch 0
