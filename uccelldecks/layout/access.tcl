set platform $::env(ACCESS_PLATFORM)
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef $::env(ACCESS_LEFS) { read_lef $lef }
read_verilog $::env(ACCESS_NETLIST)
link_design access

initialize_floorplan -die_area $::env(ACCESS_DIE) -core_area $::env(ACCESS_DIE) -site CoreSite
source $platform/make_tracks.tcl
# the block's Metal3 tracks, which put one on each row's VDDL rail (review finding R11)
if {$::env(ACCESS_TRACKS) eq "rail"} {
  make_tracks Metal3 -x_offset 0.21 -x_pitch 0.42 -y_offset 0.21 -y_pitch 0.42
}

foreach {name x y orientation} $::env(ACCESS_PLACES) {
  place_inst -name $name -location [list $x $y] -orientation $orientation -status FIRM
}

pin_access
puts "access complete"

set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $::env(ACCESS_DRC) -droute_end_iter 20 -verbose 1
puts "route complete"
