# Magic's flat extraction of one drawn leaf (capacitance only) for layout/pex.tcl, which
# needs the resistor bodies' nodes that the netlist of `signoff extract` leaves unnamed.
# CELL=crabgap_core magic -dnull -noconsole -rcfile ... layout/flat_ext.tcl

set cell $env(CELL)
crashbackups stop
drc off
gds readonly true
gds read build/layout/$cell.gds
load $cell -silent
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract path build/layout
extract no resistance
extract do aliases
extract all
puts "flat extraction: build/layout/${cell}_flat.ext"
quit -noprompt
