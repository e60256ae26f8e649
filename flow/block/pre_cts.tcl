# CTS must re-connect the clock pins of our clocked cells: lift dont_touch (set before
# floorplan against remove_buffers) from every uts_* instance (the clock buffer).
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match "uts_*" [[$inst getMaster] getName]]} {
    $inst setDoNotTouch 0
  }
}
