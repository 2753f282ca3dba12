# OpenSTA timing of a routed Zucas block at ONE corner (run by zucas.block.sta with
# `sta -no_init -exit`, once per corner).
# Inputs: named `set` lines in the file given by $::env(ZUCAS_STA_CONFIG):
#   corners  {{corner liberty spef}}   (exactly one; spef may be "" when no extraction was run)
#   verilog top sdc lef_macros
# Output: sections between "ZUCAS_SECTION <name>" and "ZUCAS_END <name>" lines, read by
# zucas/block/sta.py; a section that is missing or not understood fails the gate.
#
# One corner per run: in a run with several corners (scenes), OpenSTA 3.1.0 takes the
# fanout_load of every load pin from the linked (first read) Liberty at all corners, and its
# violation counts (sta::max_slew_violation_count, ...) take no corner; one run per corner
# links that corner's own Liberty and counts its own violations.
source $::env(ZUCAS_STA_CONFIG)

proc section {name body} {
  puts "ZUCAS_SECTION $name"
  uplevel 1 $body
  puts "ZUCAS_END $name"
}

if {[llength $corners] != 1} {
  puts "ZUCAS_STA_ERROR one corner per run, got [llength $corners]"
  exit 1
}
lassign [lindex $corners 0] corner liberty spef
define_corners $corner
read_liberty -corner $corner $liberty

section lib_cells {
  foreach m $lef_macros {
    set found [get_lib_cells -quiet */$m]
    if {[llength $found] == 0} {
      puts "MISSING $m"
    } else {
      puts "FOUND $m"
    }
  }
}

read_verilog $verilog
link_design $top

section link {
  set n 0
  foreach inst [get_cells *] {
    set ref [get_property $inst ref_name]
    incr n
    if {[llength [get_lib_cells -quiet */$ref]] == 0} {
      puts "UNLINKED [get_full_name $inst] $ref"
    } else {
      puts "LINKED [get_full_name $inst] $ref"
    }
  }
  puts "INSTANCES $n"
}

if {![file exists $sdc]} {
  puts "ZUCAS_STA_ERROR SDC file missing: $sdc"
  exit 1
}
read_sdc $sdc

section parasitics {
  if {$spef eq ""} {
    puts "NONE $corner"
  } else {
    read_spef -corner $corner $spef
    puts "SPEF $corner $spef"
  }
}

section check_setup {
  check_setup -verbose
}

section "setup $corner" {
  report_checks -path_delay max -scenes $corner -group_path_count 1000 \
    -endpoint_path_count 1 -unique_paths_to_endpoint -digits 4 -fields {slew cap fanout}
}
section "hold $corner" {
  report_checks -path_delay min -scenes $corner -group_path_count 1000 \
    -endpoint_path_count 1 -unique_paths_to_endpoint -digits 4 -fields {slew cap fanout}
}

# the worst pin of each limit check (fanout is printed as a whole number whatever -digits)
section "limits $corner" {
  report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -verbose -digits 6
}

section "counts $corner" {
  puts "max_slew_violations [sta::max_slew_violation_count]"
  puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
  puts "max_fanout_violations [sta::max_fanout_violation_count]"
  puts "setup_violations [sta::endpoint_violation_count max]"
  puts "hold_violations [sta::endpoint_violation_count min]"
}
puts "ZUCAS_STA_DONE"
exit 0
