# OpenROAD's detailed-router pin access (FlexPA) on Dulow cell abstracts, before any flow:
# every instance of PA_V is placed at the (x y orient) of PA_PLACE on the stock ihp-sg13g2
# tracks; `pin_access` then reports DRT-0073 for every pin without an access point.
# Driven by dulow.block.drt_pin_access (env: PA_LEF PA_V PA_W PA_H PA_PLACE).
set plat $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $plat/lef/sg13g2_tech.lef
read_lef $plat/lef/sg13g2_stdcell.lef
read_lef $::env(PA_LEF)
read_verilog $::env(PA_V)
link_design pa_top
initialize_floorplan -site CoreSite -die_area "0 0 $::env(PA_W) $::env(PA_H)" \
    -core_area "10 10 [expr {$::env(PA_W) - 10}] [expr {$::env(PA_H) - 10}]"
source $plat/make_tracks.tcl
set block [ord::get_db_block]
foreach item [split $::env(PA_PLACE) ";"] {
    lassign $item inst x y orient
    set i [$block findInst $inst]
    $i setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
    $i setOrient $orient
    $i setPlacementStatus PLACED
}
set_routing_layers -signal Metal1-Metal5
pin_access -verbose 0
puts "DULOW_PIN_ACCESS_DONE"
