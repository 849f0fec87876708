read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_verilog $::env(TOP_VERILOG)
link_design top
initialize_floorplan -die_area {0 0 9.2 40.8} -core_area {0 0 9.2 40.8} -site $::env(SITE)
source $::env(TRACKS)

set block [ord::get_db_block]
foreach row [$block getRows] {
  set site [$row getSite]
  puts "row [$site getName] [$site getWidth] [$site getHeight]"
}
foreach grid [$block getTrackGrids] {
  puts "grid [[$grid getTechLayer] getName] x [lrange [$grid getGridX] 0 1] y [lrange [$grid getGridY] 0 1]"
}
