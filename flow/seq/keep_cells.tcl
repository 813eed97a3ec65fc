# Kit cells instantiated in rtl/vco_seq.sv
foreach name {pu_driver clock_gate fc_driver hold_driver ready_driver} {
  set inst [[ord::get_db_block] findInst $name]
  if { $inst == "NULL" } {
    error "keep_cells: instance $name is missing from the netlist"
  }
  $inst setDoNotTouch 1
}
