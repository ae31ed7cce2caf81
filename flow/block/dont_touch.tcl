# PRE_FLOORPLAN_TCL hook. The explicitly instantiated Dulow cells must survive
# remove_buffers / resizing, and the nets on their signal pins are left as wired:
# a subthreshold output slews in microseconds, which no 1.2 V kit buffer can repair
# (repair_design would loop on them). The block is a place-and-route proof, not a
# mixed-supply circuit; those slews are reported, not "fixed". dont_touch is stored
# in the ODB, so later stages keep it.
# dont_touch instances are skipped by the PDN stage's global_connect, so their VDD/VSS
# pins are tied here first (same rules as the platform pdn.tcl); otherwise the netlist
# written for LVS leaves the Dulow supply pins unconnected.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set ni 0
set nn 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "dulow_*" [[$inst getMaster] getName]] } {
    set_dont_touch [get_cells [$inst getName]]
    incr ni
    foreach it [$inst getITerms] {
      set net [$it getNet]
      if { $net != "NULL" && [$net getSigType] == "SIGNAL" && ![$net isDoNotTouch] } {
        set_dont_touch [get_nets [$net getName]]
        incr nn
      }
    }
  }
}
puts "dulow block: dont_touch on $ni Dulow instances and $nn nets on their pins"
