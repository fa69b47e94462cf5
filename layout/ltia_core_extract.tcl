# =============================================================================
# ltia_core_extract.tcl : capacitance extraction of the drawn core
# =============================================================================

# Fingers stay apart here. layout/pex_finish.py merges them with their
# junction areas summed, which Magic's own merge does not do.

# Magic writes its .ext files into the working folder
cd build/pex

crashbackups stop
drc off
gds read ltia_core_flat.gds
load ltia_core
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ltia_core_magic.spice
quit -noprompt
