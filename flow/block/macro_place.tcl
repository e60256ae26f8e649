# Place the decoder macro u_dec on the row grid: its bottom row is an N row (VSS at
# y = 0), so it goes onto a core row of orientation R0, its x on a site boundary;
# the rows of the core then continue its rails, N wells and ties across its edges.
set block [ord::get_db_block]
set rows [$block getRows]
set site_w 0.0
set cands {}
foreach row $rows {
  set o [$row getOrigin]
  lappend cands [list [lindex $o 1] [lindex $o 0] [$row getOrient] [[$row getSite] getWidth]]
}
set cands [lsort -integer -index 0 $cands]
set dbu [$block getDbUnitsPerMicron]
# the row nearest to 20 um above the core's bottom, of orientation R0
set want [expr {[lindex [lindex $cands 0] 0] + 20 * $dbu}]
set best {}
foreach c $cands {
  if {[lindex $c 2] ne "R0"} { continue }
  if {$best eq "" || abs([lindex $c 0] - $want) < abs([lindex $best 0] - $want)} { set best $c }
}
lassign $best y x0 orient sw
# 20 um right of the core's left edge, on the site grid
set x [expr {$x0 + int(20.0 * $dbu / $sw) * $sw}]
puts "uts_block: u_dec at ([expr {double($x) / $dbu}], [expr {double($y) / $dbu}]) R0"
place_macro -macro_name u_dec -location [list [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]] \
  -orientation R0 -exact
