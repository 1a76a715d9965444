# the output buffers of the RTL are kept as drawn (dont_touch). the clock gates
# are not, since dont_touch would stop the tree builder moving the clock
# inverter next to the comparator's gate; the platform lists the cell as
# dont_use, so nothing swaps them. global_connect skips dont_touch instances,
# so their supplies go first
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set buffers 0
set gates 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if {$master eq "sg13g2_buf_2" && [string match "output_buffer*" [$inst getName]]} {
    $inst setDoNotTouch 1
    incr buffers
  } elseif {$master eq "sg13g2_lgcp_1"} {
    incr gates
  }
}
puts "leaps: $buffers output buffers kept (dont_touch), $gates clock gates"
if {$buffers != 21 || $gates == 0} {
  error "leaps: expected 21 output buffers and the clock gates of the RTL"
}
