# capacitance-only extraction of the drawn core, run from build/core/pex
crashbackups stop
drc off
gds readonly true
gds read ../../gds/tia_core_open.gds
load tia_core_open
select top cell
extract no resistance
extract all
ext2spice cthresh 0
ext2spice -o tia_core_open.pex.spice
quit -noprompt
