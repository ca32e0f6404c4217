# Capacitance-only extraction of the drawn int1 for simulation, flattened, one device a finger.
# layout/merge_fingers.py then joins the parallel fingers.
drc off
gds read int1.gds
load int1
flatten int1_flat
load int1_flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
extract no resistance
extract do aliases
extract all
ext2spice -o int1.flat.spice
quit -noprompt
