# Calls the osm_straps procedures on given boxes and prints the results.
set osmira $::env(OSMIRA)
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef $osmira/lef/osmira_sites.lef
read_lef $osmira/lef/osm_pufsw_2.lef
source $osmira/blocks/demo/straps.tcl
set master [[ord::get_db] findMaster osm_pufsw_2]
puts "space_x [osm_straps::conflicts {{0 0 100 100}} {{310 0 400 100}}]"
puts "inside_x [osm_straps::conflicts {{0 0 100 100}} {{309 0 400 100}}]"
puts "space_left [osm_straps::conflicts {{1000 0 1100 100}} {{500 0 790 100}}]"
puts "inside_left [osm_straps::conflicts {{1000 0 1100 100}} {{500 0 791 100}}]"
puts "space_y [osm_straps::conflicts {{0 0 100 100}} {{0 310 100 400}}]"
puts "inside_y [osm_straps::conflicts {{0 0 100 100}} {{0 309 100 400}}]"
foreach orient {R0 MX MY R180} {
  puts "$orient [osm_straps::placed {{100 200 300 400}} $master 1000 2000 $orient]"
}
puts "R90 [osm_straps::placed {{100 200 300 400}} $master 1000 2000 R90]"
