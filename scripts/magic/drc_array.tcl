# Magic batch script: drc(full) on a flattened array (zucas/signoff/magic_drc.py runs it).
# Inputs (environment): ZUCAS_ARRAY (array cell name), ZUCAS_ARRAY_DIR (folder holding
# <name>.mag, whose `use` lines name the cells' folder), ZUCAS_GDS (GDS of the flattened array);
# optional ZUCAS_DRC_BOXES: how many error boxes of each rule to print (a number, or "all";
# 3 if unset).
# Prints "ZUCAS DRC_COUNT <n>", one "ZUCAS DRC_RULE <n> <why>" per rule followed by its
# "ZUCAS DRC_AT x0 y0 x1 y1" boxes (internal units, 5 nm), then "ZUCAS DONE".
# Exit codes: 0 ran (errors or not), 2 missing input, 3 wrong cell after load.

proc fail {code msg} { puts "ZUCAS ERROR $msg"; exit $code }

foreach v {ZUCAS_ARRAY ZUCAS_ARRAY_DIR ZUCAS_GDS} {
    if {![info exists env($v)]} { fail 2 "environment variable $v not set" }
}
set name $env(ZUCAS_ARRAY)
set dir $env(ZUCAS_ARRAY_DIR)
set gds $env(ZUCAS_GDS)
set nbox 3
if {[info exists env(ZUCAS_DRC_BOXES)]} { set nbox $env(ZUCAS_DRC_BOXES) }
if {$nbox ne "all" && ![string is integer -strict $nbox]} { fail 2 "ZUCAS_DRC_BOXES '$nbox' is not a number or 'all'" }
if {![file isfile $dir/$name.mag]} { fail 2 "no such .mag file: $dir/$name.mag" }

drc off
drc style drc(full)
drc euclidean on
cd $dir
load $dir/$name
if {[cellname list self] ne $name} { fail 3 "after load the top cell is '[cellname list self]', not '$name'" }
select top cell
expand
# sign off flattened: hierarchical DRC keeps a subcell's own errors out of the total
flatten ${name}_flat
load ${name}_flat
select top cell
if {[cellname list window] ne "${name}_flat" || [cellname list self] ne "${name}_flat"} {
    fail 3 "flattened cell ${name}_flat did not load"
}
drc on
drc check
drc catchup
set total [drc list count total]
puts "ZUCAS DRC_COUNT $total"
foreach {why boxes} [drc listall why] {
    puts "ZUCAS DRC_RULE [llength $boxes] $why"
    if {$nbox ne "all"} { set boxes [lrange $boxes 0 [expr {$nbox - 1}]] }
    foreach b $boxes { puts "ZUCAS DRC_AT $b" }
}
drc off
gds write $gds
puts "ZUCAS DONE $name"
quit -noprompt
