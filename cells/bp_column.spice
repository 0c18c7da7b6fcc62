* bp_column: one bit of the array, the block that is drawn: 16 bp_cell on one write
* bitline WBL and one read bitline RBL, the column's bp_rsense and bp_wdrv, and one bp_srcctl
* brought out on SCWWL/SCW1/SCVSL (the macro ties column k's to WWLk and VSLk, so the
* 16 columns give each row its source control). Cell k sits on WWLk, RWLk, VSLk and is xck.
* Drawn in layout/bp_column.tcl: the sign-off simulates its extraction (wires and their
* coupling included), so the schematic carries no hand-added wire loads.
.subckt bp_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSL0 VSL1 VSL2 VSL3 VSL4 VSL5 VSL6 VSL7 VSL8 VSL9 VSL10 VSL11 VSL12 VSL13 VSL14 VSL15 WDB PCHB SO SCWWL SCW1 SCVSL VDD VSS
* The 16 cells: stored bit = node A of xck
xc0 WWL0 WBL RWL0 RBL VSL0 VDD VSS bp_cell
xc1 WWL1 WBL RWL1 RBL VSL1 VDD VSS bp_cell
xc2 WWL2 WBL RWL2 RBL VSL2 VDD VSS bp_cell
xc3 WWL3 WBL RWL3 RBL VSL3 VDD VSS bp_cell
xc4 WWL4 WBL RWL4 RBL VSL4 VDD VSS bp_cell
xc5 WWL5 WBL RWL5 RBL VSL5 VDD VSS bp_cell
xc6 WWL6 WBL RWL6 RBL VSL6 VDD VSS bp_cell
xc7 WWL7 WBL RWL7 RBL VSL7 VDD VSS bp_cell
xc8 WWL8 WBL RWL8 RBL VSL8 VDD VSS bp_cell
xc9 WWL9 WBL RWL9 RBL VSL9 VDD VSS bp_cell
xc10 WWL10 WBL RWL10 RBL VSL10 VDD VSS bp_cell
xc11 WWL11 WBL RWL11 RBL VSL11 VDD VSS bp_cell
xc12 WWL12 WBL RWL12 RBL VSL12 VDD VSS bp_cell
xc13 WWL13 WBL RWL13 RBL VSL13 VDD VSS bp_cell
xc14 WWL14 WBL RWL14 RBL VSL14 VDD VSS bp_cell
xc15 WWL15 WBL RWL15 RBL VSL15 VDD VSS bp_cell
* Read sense: precharge, keeper, trip-high sense inverter
xrs RBL PCHB SO VDD VSS bp_rsense
* Write driver: WBL = not WDB
xwd WDB WBL VDD VSS bp_wdrv
* One row's source control, brought out
xsc SCWWL SCW1 SCVSL VDD VSS bp_srcctl
.ends bp_column
