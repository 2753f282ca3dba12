# OpenSTA timing of a routed Zucas block (run by zucas.block.flow with `sta -no_init -exit`).
# Inputs: named `set` lines in the file given by $::env(ZUCAS_STA_CONFIG):
#   corners  {{corner liberty spef} ...}   (spef may be "" when no extraction was run)
#   verilog top sdc lef_macros
# Output: sections between "ZUCAS_SECTION <name>" and "ZUCAS_END <name>" lines, read by
# zucas/block/sta.py; a section that is missing or not understood fails the gate.
source $::env(ZUCAS_STA_CONFIG)

proc section {name body} {
  puts "ZUCAS_SECTION $name"
  uplevel 1 $body
  puts "ZUCAS_END $name"
}

set names {}
foreach c $corners { lappend names [lindex $c 0] }
define_corners {*}$names
foreach c $corners {
  read_liberty -corner [lindex $c 0] [lindex $c 1]
}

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
  foreach c $corners {
    set spef [lindex $c 2]
    if {$spef eq ""} {
      puts "NONE [lindex $c 0]"
    } else {
      read_spef -corner [lindex $c 0] $spef
      puts "SPEF [lindex $c 0] $spef"
    }
  }
}

section check_setup {
  check_setup -verbose
}

foreach c $corners {
  set name [lindex $c 0]
  section "setup $name" {
    report_checks -path_delay max -corner $name -group_path_count 1000 \
      -endpoint_path_count 1 -unique_paths_to_endpoint -digits 4 -fields {slew cap fanout}
  }
  section "hold $name" {
    report_checks -path_delay min -corner $name -group_path_count 1000 \
      -endpoint_path_count 1 -unique_paths_to_endpoint -digits 4 -fields {slew cap fanout}
  }
}

section limits {
  report_check_types -max_slew -max_capacitance -max_fanout -verbose -digits 4
}

section counts {
  puts "max_slew_violations [sta::max_slew_violation_count]"
  puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
  puts "max_fanout_violations [sta::max_fanout_violation_count]"
  puts "setup_violations [sta::endpoint_violation_count max]"
  puts "hold_violations [sta::endpoint_violation_count min]"
}
puts "ZUCAS_STA_DONE"
exit 0
