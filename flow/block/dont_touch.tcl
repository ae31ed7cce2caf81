# PRE_FLOORPLAN_TCL hook: the explicitly instantiated Dulow cells must survive
# remove_buffers / resizing. dont_touch is stored in the ODB, so later stages keep it.
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "dulow_*" [[$inst getMaster] getName]] } {
    set_dont_touch [get_cells [$inst getName]]
    incr n
  }
}
puts "dulow block: dont_touch on $n Dulow instances"
