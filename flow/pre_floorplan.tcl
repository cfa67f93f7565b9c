# haburst: sourced as PRE_FLOORPLAN_TCL, before eliminate_dead_logic.
# Power pins first (set_dont_touch before global_connect leaves VDD/VSS of the
# protected instances unconnected), then protect the hand instances.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set hb_insts [get_cells -quiet u_hb_*]
puts "haburst: dont_touch on [llength $hb_insts] hand instances"
foreach inst $hb_insts {
  set_dont_touch $inst
}
