# Places one osm_pufsw_2 at STRAPS_X STRAPS_Y (dbu) on the platform's grid,
# runs osm_straps::clear and prints where the cell ends up.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set osmira $::env(OSMIRA)
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $osmira/lef/osmira_sites.lef
read_lef $osmira/lef/osm_pufsw_2.lef
read_verilog $osmira/tests/cases/straps/one_stage.v
link_design one_stage
initialize_floorplan -die_area {0 0 140 140} -core_area {20 20 120 120} \
  -site CoreSite -additional_sites osm_dh
if { $::env(STRAPS_GRID) } {
  source $platform/pdn.tcl
  pdngen
}
source $osmira/blocks/demo/straps.tcl
set inst [[ord::get_db_block] findInst stage]
$inst setOrient $::env(STRAPS_ORIENT)
$inst setLocation $::env(STRAPS_X) $::env(STRAPS_Y)
$inst setPlacementStatus PLACED
puts "before [osm_straps::check]"
set bad [osm_straps::clear $::env(STRAPS_SITES)]
puts "after $bad"
puts "location [$inst getLocation] [$inst getPlacementStatus]"
