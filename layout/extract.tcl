# flat capacitance-only extraction of the unit for simulation; flattening first gives every
# finger its own share of the shared diffusion, as LVS extraction does
crashbackups stop
drc off
gds read tune_unit.gds
load tune_unit
select top cell
expand
flatten tune_unit_flat
load tune_unit_flat
cellname delete tune_unit
cellname rename tune_unit_flat tune_unit
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o tune_unit_fingers.spice
quit -noprompt
