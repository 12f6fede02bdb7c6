set mode $env(MODE)    ;# lvs or pex
addpath build/layout
load core
select top cell

file mkdir build/$mode
extract path build/$mode
if {$mode eq "pex"} {
    extract do capacitance
    extract no resistance
}
extract all

if {$mode eq "lvs"} {
    ext2spice lvs
    set name core_layout
} else {
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice extresist off
    set name core
}
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p build/$mode -o build/$mode/$name.spice
quit -noprompt
