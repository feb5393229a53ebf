load dco_core
select top cell
extract all
ext2spice lvs
ext2spice -o dco_core.spice

# capacitance only, flat, ports in the labels' order
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o dco_core.pex.spice
quit -noprompt
