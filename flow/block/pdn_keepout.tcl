# PRE_GLOBAL_PLACE_TCL hook. The platform's power grid (pdn.tcl) drops a Metal1-to-TopMetal1 via
# stack on the row rails under every vertical TopMetal1 stripe; its Metal2 pad (1.84 x 0.29 um)
# reaches 0.145 um into the row. Dulow cells draw internal Metal2 closer to their top and bottom
# edges than that (dulow_dfrbp_1 0.11 um: placed under a stripe, its D-side node was shorted to
# VDD, an LVS mismatch of the block; dulow_fa_1 0.32 um, inside the Metal2 spacing). Until the
# cells keep their Metal2 clear of the pads, no cell is placed under a stripe: a hard placement
# blockage over each vertical TopMetal1 stripe of VDD and VSS, one site wider on either side
# (the pad's Metal2 spacing). Fill cells (no Metal2) may still fill them.
set block [ord::get_db_block]
set tm1 [[ord::get_db_tech] findLayer TopMetal1]
set site [expr {round(0.48 * [$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
set n 0
foreach net [$block getNets] {
  if { [$net getSigType] ne "POWER" && [$net getSigType] ne "GROUND" } { continue }
  foreach sw [$net getSWires] {
    foreach sb [$sw getWires] {
      if { [$sb isVia] || [$sb getTechLayer] ne $tm1 } { continue }
      if { [$sb getDY] <= [$sb getDX] } { continue }
      set x1 [expr {max([$sb xMin] - $site, [$core xMin])}]
      set x2 [expr {min([$sb xMax] + $site, [$core xMax])}]
      if { $x2 <= $x1 } { continue }
      set b [odb::dbBlockage_create $block $x1 [$core yMin] $x2 [$core yMax]]
      incr n
    }
  }
}
puts "dulow block: $n placement blockages under the TopMetal1 stripes' via stacks"
