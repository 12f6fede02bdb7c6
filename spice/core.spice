* Reference, comparator and divider, drawn as one cell
.subckt core VDD VSS PDH CMP
xbandgap VDD VSS PDH VREF IBN bandgap
xcomparator VDD VSS TAP VREF IBN PDH CMP comparator
xdivider VDD VSS CMP PDH TAP divider
.ends core
