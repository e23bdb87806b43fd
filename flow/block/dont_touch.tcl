# Keep every library instance of the test block: the flow's buffer removal must not delete our buffers.
foreach inst [get_cells *] {
  if {[string match "flopmux__*" [get_property $inst ref_name]]} {
    set_dont_touch $inst
  }
}
