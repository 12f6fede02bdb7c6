* Reference, trim, comparator and divider, drawn as one cell
.subckt core VDD VSS PDH CMP T4 T3 T2 T1 T0
xbandgap VDD VSS PDH VBG RT IBN bandgap
xtrim VDD VSS VBG RT T4 T3 T2 T1 T0 VREF trim
xcomparator VDD VSS TAP VREF IBN PDH CMP comparator
xdivider VDD VSS CMP PDH TAP divider
.ends core
