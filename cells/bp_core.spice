* bp_core: the drawn core of Bidport, 16 bp_column between the write and the read bp_dec4to16.
* Connected as in cells/bp_rf16x16.spice: column k's own bp_srcctl serves row k (SCWWL on WWLk,
* SCVSL on VSLk). Drawn in layout/bp_core.tcl; checked in signoff/bp_core.toml.
.subckt bp_core WAQ0 WAQ1 WAQ2 WAQ3 WEN RAQ0 RAQ1 RAQ2 RAQ3 REN WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15 PCHB SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 W1 VDD VSS
* row decoders
XDECW WAQ0 WAQ1 WAQ2 WAQ3 WEN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS bp_dec4to16
XDECR RAQ0 RAQ1 RAQ2 RAQ3 REN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS bp_dec4to16
* columns: bit k
XCOL0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB0 PCHB SO0 WWL0 W1 VSL0 VDD VSS bp_column
XCOL1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB1 PCHB SO1 WWL1 W1 VSL1 VDD VSS bp_column
XCOL2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB2 PCHB SO2 WWL2 W1 VSL2 VDD VSS bp_column
XCOL3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB3 PCHB SO3 WWL3 W1 VSL3 VDD VSS bp_column
XCOL4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB4 PCHB SO4 WWL4 W1 VSL4 VDD VSS bp_column
XCOL5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB5 PCHB SO5 WWL5 W1 VSL5 VDD VSS bp_column
XCOL6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB6 PCHB SO6 WWL6 W1 VSL6 VDD VSS bp_column
XCOL7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB7 PCHB SO7 WWL7 W1 VSL7 VDD VSS bp_column
XCOL8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB8 PCHB SO8 WWL8 W1 VSL8 VDD VSS bp_column
XCOL9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB9 PCHB SO9 WWL9 W1 VSL9 VDD VSS bp_column
XCOL10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB10 PCHB SO10 WWL10 W1 VSL10 VDD VSS bp_column
XCOL11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB11 PCHB SO11 WWL11 W1 VSL11 VDD VSS bp_column
XCOL12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB12 PCHB SO12 WWL12 W1 VSL12 VDD VSS bp_column
XCOL13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB13 PCHB SO13 WWL13 W1 VSL13 VDD VSS bp_column
XCOL14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB14 PCHB SO14 WWL14 W1 VSL14 VDD VSS bp_column
XCOL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB15 PCHB SO15 WWL15 W1 VSL15 VDD VSS bp_column
.ends bp_core
