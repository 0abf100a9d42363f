# Flat extraction of the drawn matrix with its parallel fingers merged, which the benches
# simulate in about half the time of one device a finger.
load flip_switch -silent
flatten flip_switch_flat
load flip_switch_flat -silent
select top cell
extract style ngspice(si)
extract do local
extract all
ext2spice lvs
ext2spice merge aggressive
ext2spice cthresh 0
ext2spice -o flip_switch_flat.spice
quit -noprompt
