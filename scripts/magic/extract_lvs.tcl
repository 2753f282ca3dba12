# Extract one .mag cell to an LVS netlist (ext2spice lvs), for copies the LVS and tap tests
# damage or assemble. Run:
#   ZUCAS_MAG_DIR=dir ZUCAS_CELL=name ZUCAS_OUT_DIR=dir [ZUCAS_FLATTEN=1] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract_lvs.tcl
# Writes $ZUCAS_OUT_DIR/$ZUCAS_CELL.spice (the .subckt is named $ZUCAS_CELL, or
# ${ZUCAS_CELL}_flat with ZUCAS_FLATTEN=1: the cell is flattened first). Exit 0 only when the
# netlist was written; a missing or empty cell exits non-zero (Magic's `load` of a missing
# file makes an empty cell without complaint).
proc fail {code msg} { puts stderr "extract_lvs: $msg"; exit $code }

foreach v {ZUCAS_MAG_DIR ZUCAS_CELL ZUCAS_OUT_DIR} {
    if {![info exists ::env($v)]} { fail 2 "$v not set" }
}
set magdir [file normalize $::env(ZUCAS_MAG_DIR)]
set cell $::env(ZUCAS_CELL)
set outdir [file normalize $::env(ZUCAS_OUT_DIR)]
set flatten [expr {[info exists ::env(ZUCAS_FLATTEN)] && $::env(ZUCAS_FLATTEN) eq "1"}]
if {![file isfile [file join $magdir $cell.mag]]} { fail 3 "no file [file join $magdir $cell.mag]" }
file mkdir $outdir

cd $magdir
addpath $magdir
load $cell
if {[cellname list self] ne $cell} { fail 4 "loaded [cellname list self], not $cell" }
select top cell
set bb [box values]
if {[lindex $bb 0] == [lindex $bb 2] || [lindex $bb 1] == [lindex $bb 3]} {
    fail 5 "cell $cell is empty"
}
expand
set top $cell
if {$flatten} {
    set top ${cell}_flat
    flatten $top
    load $top
    select top cell
}
# extraction output stays out of the .mag folder
extract path $outdir
extract all
# ext2spice reads <cell>.ext from the working directory
cd $outdir
ext2spice lvs
ext2spice -o [file join $outdir $top.spice]
if {![file isfile [file join $outdir $top.spice]]} { fail 6 "ext2spice wrote nothing" }
puts "extract_lvs: wrote [file join $outdir $top.spice]"
quit -noprompt
