# Our cells are instantiated by name in uts_block.v. The only buffer among them, uts_clkbuf_x4
# (Y = A), must survive remove_buffers (floorplan, and global placement when it is
# timing driven): dont_touch on it until CTS (pdn.tcl lifts it for global_connect,
# post_pdn.tcl sets it again, pre_cts.tcl lifts it for good). The other uts_* cells
# keep no dont_touch: repair_design must be free to buffer the nets they load.
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match "uts_clkbuf_*" [[$inst getMaster] getName]]} {
    $inst setDoNotTouch 1
  }
}
