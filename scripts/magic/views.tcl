# Magic batch script: the views of one cell (zucas/signoff/views.py runs it).
# Inputs (environment): ZUCAS_CELL (cell name), ZUCAS_MAG (the cell's .mag file),
# ZUCAS_RUN (an empty run folder). Outputs in ZUCAS_RUN: <cell>.gds, lvs/<cell>.spice,
# pex/<cell>.spice, <cell>.lef. Lines starting "ZUCAS " are read by views.py.
# Exit codes: 0 done, 2 missing input, 3 wrong cell after load.

proc fail {code msg} { puts "ZUCAS ERROR $msg"; exit $code }

foreach v {ZUCAS_CELL ZUCAS_MAG ZUCAS_RUN} {
    if {![info exists env($v)]} { fail 2 "environment variable $v not set" }
}
set cell $env(ZUCAS_CELL)
set mag $env(ZUCAS_MAG)
set run $env(ZUCAS_RUN)
# `load` of a missing file makes an empty cell silently
if {![file isfile $mag]} { fail 2 "no such .mag file: $mag" }

drc off
cd $run
load [file rootname $mag]
set self [cellname list self]
if {$self ne $cell} { fail 3 "after load the top cell is '$self', not '$cell'" }
puts "ZUCAS LOADED $self"
select top cell

# 1. LVS netlist: devices and connectivity, no parasitics
file mkdir $run/lvs
cd $run/lvs
extract path $run/lvs
extract all
ext2spice lvs
ext2spice -o $run/lvs/$cell.spice

# 2. netlist with parasitic C and R (extresist)
file mkdir $run/pex
cd $run/pex
extract path $run/pex
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0 rthresh 0
ext2spice extresist on
ext2spice -o $run/pex/$cell.spice

# 3. GDS and LEF (LEF: each pin's shape is its label rectangle alone (-pinonly), every other
# shape, the rest of the pin's own net included, an OBS rectangle: the router then drops its
# mcon only where the template put the pin, over its two track crossings, never on other li1
# of the net beside one of the cell's own mcons)
cd $run
gds write $run/$cell.gds
lef write $run/$cell.lef -pinonly
puts "ZUCAS DONE $cell"
quit -noprompt
