# Places test_block with osm_slice::place at SLICE_X SLICE_Y (um), builds
# the platform's grid and joins the block's rails as the demo block does.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set osmira $::env(OSMIRA)
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $osmira/lef/osmira_sites.lef
read_lef $osmira/lef/osm_pufsw_2.lef
read_lef $osmira/tests/cases/straps/block.lef
read_verilog $osmira/tests/cases/straps/one_block.v
link_design one_block
initialize_floorplan -die_area {0 0 140 140} -core_area {20 20 120 120} \
  -site CoreSite -additional_sites osm_dh
source $osmira/blocks/demo/slice.tcl
osm_slice::place $::env(SLICE_INST) $::env(SLICE_X) $::env(SLICE_Y) $::env(SLICE_ORIENT)
set inst [[ord::get_db_block] findInst block]
set stage [[ord::get_db_block] findInst stage]
$stage setLocation 40320 60480
$stage setPlacementStatus PLACED
puts "location [$inst getLocation] [$inst getPlacementStatus]"
cut_rows
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
if { $::env(SLICE_GRID) } {
  source $platform/pdn.tcl
  pdngen
}
osm_slice::bridge block

# Metal1 cover of each rail, from the left followpin's end to the right one's
foreach rail [osm_slice::rails $inst] {
  lassign $rail net box
  lassign $box x0 y0 x1 y1
  set spans {}
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if { [$wire isVia] || [[$wire getTechLayer] getName] ne "Metal1" } { continue }
      if { [$wire yMin] == $y0 && [$wire yMax] == $y1 } {
        lappend spans [list [$wire xMin] [$wire xMax]]
      }
    }
  }
  lappend spans [list $x0 $x1]
  set spans [lsort -integer -index 0 $spans]
  set gaps 0
  set reach [lindex $spans 0 1]
  foreach span [lrange $spans 1 end] {
    if { [lindex $span 0] > $reach } { incr gaps }
    set reach [expr {max($reach, [lindex $span 1])}]
  }
  puts "rail [$net getName] $y0 $y1 gaps $gaps"
}
set bad [osm_straps::clear]
puts "straps $bad"
puts "after [$inst getLocation] [$inst getPlacementStatus]"
