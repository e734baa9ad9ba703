# ---------------------------------------------------------------------------
# write.tcl : draws one layout script's cell and writes its GDS
# ---------------------------------------------------------------------------
# Run by the Makefile in build/layout with TOP and LAYOUT set.
drc off
gds readonly true
gds read devices.gds
source $env(LAYOUT)/draw.tcl
source $env(LAYOUT)/$env(TOP).tcl

load $env(TOP)
select top cell
gds write $env(TOP).gds
quit -noprompt
