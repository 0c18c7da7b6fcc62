* write_row.inc: one row of Bidport's write port, shared by write.sp and write_1phase.sp.
* 16 bp_cell on one WWL and one VSL (cell 0 = the cell under test), the row's bp_srcctl,
* and each column's bp_wdrv with its write bitline. The other 15 cells of each bitline
* are a load: 15 x (MA drain junction + gate overlap, about 0.6 fF) + 40 um of metal1
* (about 6 fF, 40 Ohm), lumped as cwbl at the far end, where the cell under test sits.
* Nodes: wwl (row word line), w1s (source control's W1 input), vsl, wdb0..15 (driver
* inputs), wbl0..15 (bitlines at the row), vdd.
* RBL precharged (vdd), RWL low: the read stacks load B as in the array.
vrbl rbl 0 {vdd}
vrwl rwl 0 0
xwd0 wdb0 wbd0 vdd 0 bp_wdrv
rwb0 wbd0 wbl0 40
cwb0 wbl0 0 15f
x0 wwl wbl0 rwl rbl vsl vdd 0 bp_cell
xwd1 wdb1 wbd1 vdd 0 bp_wdrv
rwb1 wbd1 wbl1 40
cwb1 wbl1 0 15f
x1 wwl wbl1 rwl rbl vsl vdd 0 bp_cell
xwd2 wdb2 wbd2 vdd 0 bp_wdrv
rwb2 wbd2 wbl2 40
cwb2 wbl2 0 15f
x2 wwl wbl2 rwl rbl vsl vdd 0 bp_cell
xwd3 wdb3 wbd3 vdd 0 bp_wdrv
rwb3 wbd3 wbl3 40
cwb3 wbl3 0 15f
x3 wwl wbl3 rwl rbl vsl vdd 0 bp_cell
xwd4 wdb4 wbd4 vdd 0 bp_wdrv
rwb4 wbd4 wbl4 40
cwb4 wbl4 0 15f
x4 wwl wbl4 rwl rbl vsl vdd 0 bp_cell
xwd5 wdb5 wbd5 vdd 0 bp_wdrv
rwb5 wbd5 wbl5 40
cwb5 wbl5 0 15f
x5 wwl wbl5 rwl rbl vsl vdd 0 bp_cell
xwd6 wdb6 wbd6 vdd 0 bp_wdrv
rwb6 wbd6 wbl6 40
cwb6 wbl6 0 15f
x6 wwl wbl6 rwl rbl vsl vdd 0 bp_cell
xwd7 wdb7 wbd7 vdd 0 bp_wdrv
rwb7 wbd7 wbl7 40
cwb7 wbl7 0 15f
x7 wwl wbl7 rwl rbl vsl vdd 0 bp_cell
xwd8 wdb8 wbd8 vdd 0 bp_wdrv
rwb8 wbd8 wbl8 40
cwb8 wbl8 0 15f
x8 wwl wbl8 rwl rbl vsl vdd 0 bp_cell
xwd9 wdb9 wbd9 vdd 0 bp_wdrv
rwb9 wbd9 wbl9 40
cwb9 wbl9 0 15f
x9 wwl wbl9 rwl rbl vsl vdd 0 bp_cell
xwd10 wdb10 wbd10 vdd 0 bp_wdrv
rwb10 wbd10 wbl10 40
cwb10 wbl10 0 15f
x10 wwl wbl10 rwl rbl vsl vdd 0 bp_cell
xwd11 wdb11 wbd11 vdd 0 bp_wdrv
rwb11 wbd11 wbl11 40
cwb11 wbl11 0 15f
x11 wwl wbl11 rwl rbl vsl vdd 0 bp_cell
xwd12 wdb12 wbd12 vdd 0 bp_wdrv
rwb12 wbd12 wbl12 40
cwb12 wbl12 0 15f
x12 wwl wbl12 rwl rbl vsl vdd 0 bp_cell
xwd13 wdb13 wbd13 vdd 0 bp_wdrv
rwb13 wbd13 wbl13 40
cwb13 wbl13 0 15f
x13 wwl wbl13 rwl rbl vsl vdd 0 bp_cell
xwd14 wdb14 wbd14 vdd 0 bp_wdrv
rwb14 wbd14 wbl14 40
cwb14 wbl14 0 15f
x14 wwl wbl14 rwl rbl vsl vdd 0 bp_cell
xwd15 wdb15 wbd15 vdd 0 bp_wdrv
rwb15 wbd15 wbl15 40
cwb15 wbl15 0 15f
x15 wwl wbl15 rwl rbl vsl vdd 0 bp_cell
* the row's source control, and VSL's wire across 16 columns (about 50 um, 7 fF)
xsc wwl w1s vsl vdd 0 bp_srcctl
cvsl vsl 0 7f
* WWL's wire across 16 columns (its 16 MA gates are the cells')
cwwl wwl 0 7f
