* bp_rf16x16: the Bidport macro, 16 words x 16 bits, one write and one read port.
* 16 bp_column (column k = data bit k), a write and a read bp_dec4to16, 16 bp_dio, bp_ctrl.
* Column k's own bp_srcctl serves row k: its SCWWL is WWLk and its SCVSL is VSLk, so the
* 16 columns give one source control a row. Q0..Q15 is the read data, D0..D15 the write data.
.subckt bp_rf16x16 CLK WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RE RA0 RA1 RA2 RA3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
* Registers and phases
XCTRL CLK WE RE WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 WAQ0 WAQ1 WAQ2 WAQ3 RAQ0 RAQ1 RAQ2 RAQ3 WEN REN W1 W2 LAT PCHB VDD VSS bp_ctrl
* Write and read row decoders
XDECW WAQ0 WAQ1 WAQ2 WAQ3 WEN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS bp_dec4to16
XDECR RAQ0 RAQ1 RAQ2 RAQ3 REN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS bp_dec4to16
* Columns: bit k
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
* Data I/O: bit k
XDIO0 CLK D0 W2 SO0 LAT WDB0 Q0 VDD VSS bp_dio
XDIO1 CLK D1 W2 SO1 LAT WDB1 Q1 VDD VSS bp_dio
XDIO2 CLK D2 W2 SO2 LAT WDB2 Q2 VDD VSS bp_dio
XDIO3 CLK D3 W2 SO3 LAT WDB3 Q3 VDD VSS bp_dio
XDIO4 CLK D4 W2 SO4 LAT WDB4 Q4 VDD VSS bp_dio
XDIO5 CLK D5 W2 SO5 LAT WDB5 Q5 VDD VSS bp_dio
XDIO6 CLK D6 W2 SO6 LAT WDB6 Q6 VDD VSS bp_dio
XDIO7 CLK D7 W2 SO7 LAT WDB7 Q7 VDD VSS bp_dio
XDIO8 CLK D8 W2 SO8 LAT WDB8 Q8 VDD VSS bp_dio
XDIO9 CLK D9 W2 SO9 LAT WDB9 Q9 VDD VSS bp_dio
XDIO10 CLK D10 W2 SO10 LAT WDB10 Q10 VDD VSS bp_dio
XDIO11 CLK D11 W2 SO11 LAT WDB11 Q11 VDD VSS bp_dio
XDIO12 CLK D12 W2 SO12 LAT WDB12 Q12 VDD VSS bp_dio
XDIO13 CLK D13 W2 SO13 LAT WDB13 Q13 VDD VSS bp_dio
XDIO14 CLK D14 W2 SO14 LAT WDB14 Q14 VDD VSS bp_dio
XDIO15 CLK D15 W2 SO15 LAT WDB15 Q15 VDD VSS bp_dio
* Word lines, VSLk, W1 and PCHB run across the 16 drawn columns: their wire is in each column's
* extraction (layout/bp_column.tcl), so the macro carries no hand-added wire loads.
.ends bp_rf16x16
