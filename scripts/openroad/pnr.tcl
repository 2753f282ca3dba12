# Place and route a Zucas block with OpenROAD (run by zucas.block.flow).
# Inputs: named `set` lines in the file given by $::env(ZUCAS_PNR_CONFIG):
#   tech_lef lefs libs verilog top out_dir site die core tracks_tcl tap tap_distance
#   fillers rail_w pdn_w pdn_pitch pdn_offset pdn_spacing rcx threads
# Every step that reports a problem stops the script with a non-zero exit.
source $::env(ZUCAS_PNR_CONFIG)

proc fail {msg} { puts "ZUCAS_PNR_ERROR: $msg"; exit 1 }

set_thread_count $threads
read_lef $tech_lef
foreach f $lefs { read_lef $f }
foreach f $libs { read_liberty $f }
read_verilog $verilog
link_design $top

# Floorplan on the library's own site; rows from the core area; tracks from the template.
initialize_floorplan -site $site -die_area $die -core_area $core
source $tracks_tcl

# Taps: one at each row end (as end caps) and inside rows every tap_distance.
# Their names start TAP_ and PHY_EDGE_ (zucas/block/taps.py judges the spacing by them).
tapcell -tapcell_master $tap -endcap_master $tap -distance $tap_distance \
  -tap_prefix TAP_ -endcap_prefix PHY_EDGE_

# Power: VPB -> VPWR, VNB -> VGND; met1 rails on the rows, met4 straps, block pins on met4.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins {met4}
add_pdn_stripe -grid grid -layer met1 -width $rail_w -followpins
add_pdn_stripe -grid grid -layer met4 -width $pdn_w -pitch $pdn_pitch -offset $pdn_offset \
  -spacing $pdn_spacing
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# Placement (not timing driven; the placer and pin placer are deterministic).
global_placement -skip_io -density 0.6
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
optimize_mirroring
if {[llength $fillers] > 0} { filler_placement $fillers }
global_connect
if {[catch {check_placement -verbose} msg]} { fail "check_placement: $msg" }

# Routing on met1-met4.
set_routing_layers -signal met1-met4
pin_access
global_route -verbose
detailed_route -output_drc $out_dir/route_drc.rpt -verbose 1
set nviol [detailed_route_num_drvs]
puts "ZUCAS_PNR_ROUTE_DRVS $nviol"

write_def $out_dir/$top.def
write_verilog $out_dir/${top}_routed.v
write_verilog -include_pwr_gnd $out_dir/${top}_pwr.v

# RC extraction for STA: one SPEF per corner, with the rules file paired with that corner
# in zucas/block/corners.py (rcx = {{corner rules_file} ...}).
define_process_corner -ext_model_index 0 X
foreach pair $rcx {
  lassign $pair corner rules
  extract_parasitics -ext_model_file $rules
  write_spef $out_dir/${top}_$corner.spef
  puts "ZUCAS_PNR_SPEF $corner"
}
puts "ZUCAS_PNR_DONE"
exit 0
