# The decoder macro's VDD/VSS pins are 0.44 um Metal5 straps over its rails. pdngen
# cannot take them up: TopVia1 needs 0.42 + 2 x 0.10 = 0.62 um of Metal5 (PDN-0110, "No
# via inserted between Metal5 and TopMetal1"), and a macro grid with no via is dropped.
# So the macro's grid is drawn here as special wires: four TopMetal1 straps (VSS, VDD,
# VSS, VDD) across the macro, one TopVia1 (the tech LEF's TopVia1EWNS, whose 0.62 um
# Metal5 pad overhangs the strap by 0.09 um; the macro keeps its other Metal5 >= 0.34 um
# from its straps) on every full-width strap of the same net, and one TopVia2 where a
# TopMetal1 strap crosses the platform's TopMetal2 strap of its net.
# (PDN-0110 and the wide-pad work-around are a finding on the macro's view: straps of
# >= 0.62 um would let pdngen do this.)
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDbUnitsPerMicron]
set inst [$block findInst u_dec]
set bb [$inst getBBox]
set x0 [$bb xMin]; set y0 [$bb yMin]; set x1 [$bb xMax]; set y1 [$bb yMax]
if {[$inst getOrient] ne "R0"} { error "post_pdn.tcl: u_dec must be placed R0" }
set m5 [$tech findLayer Metal5]
set tm1 [$tech findLayer TopMetal1]
set tm2 [$tech findLayer TopMetal2]
set tv1 [$tech findVia TopVia1EWNS]
set tv2 [$tech findVia TopVia2EWNS]
set half [expr {round(1.1 * $dbu)}]
set ext [expr {round(1.2 * $dbu)}]
set stripes {VSS 3.0 VDD 10.0 VSS 17.0 VDD 24.0}
set nvia1 0; set nvia2 0
foreach {netname xc} $stripes {
  set net [$block findNet $netname]
  set sw [odb::dbSWire_create $net ROUTED]
  set xc [expr {$x0 + round($xc * $dbu)}]
  # the straps at the macro's bottom and top edges are centred on its boundary: the
  # TopMetal1 runs 1.2 um past it, over their vias' 1.5 um pads (TM1.a: 1.64 um wide)
  odb::dbSBox_create $sw $tm1 [expr {$xc - $half}] [expr {$y0 - $ext}] [expr {$xc + $half}] [expr {$y1 + $ext}] STRIPE
  # the macro's Metal5 pin shapes of this net (full-width straps only)
  foreach mpin [[[$inst getMaster] findMTerm $netname] getMPins] {
    foreach g [$mpin getGeometry] {
      if {[[$g getTechLayer] getName] ne "Metal5"} { continue }
      if {[$g yMax] - [$g yMin] < round(0.44 * $dbu)} { continue }
      set yc [expr {$y0 + ([$g yMin] + [$g yMax]) / 2}]
      odb::dbSBox_create $sw $tv1 $xc $yc STRIPE
      incr nvia1
    }
  }
  # the platform's TopMetal2 straps of this net that cross the macro
  foreach osw [$net getSWires] {
    foreach b [$osw getWires] {
      if {[$b isVia] || [$b getTechLayer] ne $tm2} { continue }
      if {[$b yMin] >= $y0 && [$b yMax] <= $y1 && [$b xMin] <= $xc - $half && [$b xMax] >= $xc + $half} {
        odb::dbSBox_create $sw $tv2 $xc [expr {([$b yMin] + [$b yMax]) / 2}] STRIPE
        incr nvia2
      }
    }
  }
}
puts "uts_block: macro grid: [expr {[llength $stripes] / 2}] TopMetal1 straps, $nvia1 TopVia1, $nvia2 TopVia2"
if {$nvia2 < 4} { error "post_pdn.tcl: a macro strap reaches no TopMetal2 strap of its net" }

# dont_touch back on our clock buffer for global placement (remove_buffers); see
# pre_floorplan.tcl
foreach i [$block getInsts] {
  if {[string match "uts_clkbuf_*" [[$i getMaster] getName]]} { $i setDoNotTouch 1 }
}
