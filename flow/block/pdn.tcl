# The platform's grid (rings, Metal1 follow-pins, TopMetal1/2 straps).
# global_connect skips dont_touch instances: lift it from ours (set by
# pre_floorplan.tcl against remove_buffers) for the grid; post_pdn.tcl sets it again.
proc uts_dont_touch {v} {
  foreach inst [[ord::get_db_block] getInsts] {
    if {[string match "uts_*" [[$inst getMaster] getName]]} { $inst setDoNotTouch $v }
  }
}
uts_dont_touch 0
source $::env(PLATFORM_DIR)/pdn.tcl

# the macro's own straps and vias: post_pdn.tcl (pdngen cannot via onto its Metal5)
