# The wrapper's buffers and drivers are kept as instantiated. The mark is
# set after the supply nets are connected, because global_connect skips the
# cells that carry it. The two clock gates are left unmarked, because the
# clock tree builder reconnects their clock pins. The flow bench checks that
# every cell of the wrapper reaches the final netlist.
set kept {
  en_buffer det_buffer comparator_buffer
  bias_driver bias_inverter clock_enable_driver ready_driver timeout_driver
}

foreach name $kept {
  set inst [[ord::get_db_block] findInst $name]
  if { $inst == "NULL" } {
    error "wrapper cell $name is missing after synthesis"
  }
  $inst setDoNotTouch 1
}
