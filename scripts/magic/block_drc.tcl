# Magic drc(full) of a merged block GDS, flattened (run by zucas.block.drc).
# Inputs (environment): ZUCAS_GDS, ZUCAS_TOP. Prints ZUCAS_DRC_* lines; exit 0 only when
# it ran to the end (the count is judged by the caller).
drc off
set gds $::env(ZUCAS_GDS)
set top $::env(ZUCAS_TOP)
if {![file exists $gds]} { puts "ZUCAS_DRC_ERROR no file $gds"; exit 2 }
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} {
  puts "ZUCAS_DRC_ERROR no cell $top in $gds"; exit 2
}
load $top
select top cell
expand
flatten ${top}_flat
load ${top}_flat
select top cell
set box [box values]
puts "ZUCAS_DRC_CELL [cellname list self] $box"
if {[lindex $box 2] <= [lindex $box 0]} { puts "ZUCAS_DRC_ERROR empty layout"; exit 2 }
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
set total [drc list count total]
puts "ZUCAS_DRC_TOTAL $total"
foreach {why boxes} [drc listall why] {
  puts "ZUCAS_DRC_WHY [llength $boxes] $why"
}
puts "ZUCAS_DRC_DONE"
exit 0
