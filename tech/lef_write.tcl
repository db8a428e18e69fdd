# tech/lef_write.tcl: writes build/lef/CELL.lef from cells/CELL/CELL.mag (Magic's lef write),
# with a first line naming the command. Usage (env CELL): magic -dnull -noconsole -rcfile RC tech/lef_write.tcl
set cell $::env(CELL)
addpath cells/$cell
load $cell
file mkdir build/lef
# the rails' li1 and every lower layer of a power net go to OBS, as in the kit's LEF
lef write build/lef/$cell.lef -toplayer
set f [open build/lef/$cell.lef r]; set text [read $f]; close $f
set f [open build/lef/$cell.lef w]
puts -nonewline $f "# build/lef/$cell.lef made by: make build/lef/$cell.lef (tech/lef_write.tcl, Magic lef write)\n$text"
close $f
quit -noprompt
