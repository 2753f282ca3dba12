# Magic extraction of a merged block GDS for LVS (run by zucas.block.lvs).
# Inputs (environment): ZUCAS_GDS, ZUCAS_TOP, ZUCAS_SPICE (output netlist). Run in the
# directory where the .ext files may go. Connectivity only (no R, no C): LVS needs nothing else.
drc off
set gds $::env(ZUCAS_GDS)
set top $::env(ZUCAS_TOP)
if {![file exists $gds]} { puts "ZUCAS_EXT_ERROR no file $gds"; exit 2 }
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} {
  puts "ZUCAS_EXT_ERROR no cell $top in $gds"; exit 2
}
load $top
select top cell
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
ext2spice lvs
ext2spice -o $::env(ZUCAS_SPICE)
if {![file exists $::env(ZUCAS_SPICE)]} { puts "ZUCAS_EXT_ERROR no netlist written"; exit 2 }
puts "ZUCAS_EXT_DONE"
exit 0
