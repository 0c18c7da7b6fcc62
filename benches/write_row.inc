* write_row.inc: one row of the write port, 16 bp_cell on one WWL and VSL with bp_srcctl and 16 bp_wdrv (docs/benches.md, write fixtures)
* bitline load 31.0 fF: 18.6 fF drawn wire (bp_column extraction) + 15 x 0.83 fF of cells not instantiated; 40 Ohm estimated
.subckt write_row WWL W1S VSL WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15 WBL0 VDD
vrbl rbl VDD 0
vrwl rwl 0 0
xwd0 WDB0 wbd0 VDD 0 bp_wdrv
rwb0 wbd0 WBL0 40
cwb0 WBL0 0 31.0f
x0 WWL WBL0 rwl rbl VSL VDD 0 bp_cell
xwd1 WDB1 wbd1 VDD 0 bp_wdrv
rwb1 wbd1 WBL1 40
cwb1 WBL1 0 31.0f
x1 WWL WBL1 rwl rbl VSL VDD 0 bp_cell
xwd2 WDB2 wbd2 VDD 0 bp_wdrv
rwb2 wbd2 WBL2 40
cwb2 WBL2 0 31.0f
x2 WWL WBL2 rwl rbl VSL VDD 0 bp_cell
xwd3 WDB3 wbd3 VDD 0 bp_wdrv
rwb3 wbd3 WBL3 40
cwb3 WBL3 0 31.0f
x3 WWL WBL3 rwl rbl VSL VDD 0 bp_cell
xwd4 WDB4 wbd4 VDD 0 bp_wdrv
rwb4 wbd4 WBL4 40
cwb4 WBL4 0 31.0f
x4 WWL WBL4 rwl rbl VSL VDD 0 bp_cell
xwd5 WDB5 wbd5 VDD 0 bp_wdrv
rwb5 wbd5 WBL5 40
cwb5 WBL5 0 31.0f
x5 WWL WBL5 rwl rbl VSL VDD 0 bp_cell
xwd6 WDB6 wbd6 VDD 0 bp_wdrv
rwb6 wbd6 WBL6 40
cwb6 WBL6 0 31.0f
x6 WWL WBL6 rwl rbl VSL VDD 0 bp_cell
xwd7 WDB7 wbd7 VDD 0 bp_wdrv
rwb7 wbd7 WBL7 40
cwb7 WBL7 0 31.0f
x7 WWL WBL7 rwl rbl VSL VDD 0 bp_cell
xwd8 WDB8 wbd8 VDD 0 bp_wdrv
rwb8 wbd8 WBL8 40
cwb8 WBL8 0 31.0f
x8 WWL WBL8 rwl rbl VSL VDD 0 bp_cell
xwd9 WDB9 wbd9 VDD 0 bp_wdrv
rwb9 wbd9 WBL9 40
cwb9 WBL9 0 31.0f
x9 WWL WBL9 rwl rbl VSL VDD 0 bp_cell
xwd10 WDB10 wbd10 VDD 0 bp_wdrv
rwb10 wbd10 WBL10 40
cwb10 WBL10 0 31.0f
x10 WWL WBL10 rwl rbl VSL VDD 0 bp_cell
xwd11 WDB11 wbd11 VDD 0 bp_wdrv
rwb11 wbd11 WBL11 40
cwb11 WBL11 0 31.0f
x11 WWL WBL11 rwl rbl VSL VDD 0 bp_cell
xwd12 WDB12 wbd12 VDD 0 bp_wdrv
rwb12 wbd12 WBL12 40
cwb12 WBL12 0 31.0f
x12 WWL WBL12 rwl rbl VSL VDD 0 bp_cell
xwd13 WDB13 wbd13 VDD 0 bp_wdrv
rwb13 wbd13 WBL13 40
cwb13 WBL13 0 31.0f
x13 WWL WBL13 rwl rbl VSL VDD 0 bp_cell
xwd14 WDB14 wbd14 VDD 0 bp_wdrv
rwb14 wbd14 WBL14 40
cwb14 WBL14 0 31.0f
x14 WWL WBL14 rwl rbl VSL VDD 0 bp_cell
xwd15 WDB15 wbd15 VDD 0 bp_wdrv
rwb15 wbd15 WBL15 40
cwb15 WBL15 0 31.0f
x15 WWL WBL15 rwl rbl VSL VDD 0 bp_cell
* the row's source control; VSL's wiring: 16 columns' VSLk, 2.15 fF each, and the source
* control's SCVSL, 2.65 fF (signoff run signoff/bp_column.toml, pex): 37.1 fF. Its devices
* (16 MN1 sources, MSW and MD) are all here.
xsc WWL W1S VSL VDD 0 bp_srcctl
cvsl VSL 0 37.1f
* WWL's wiring: 16 columns' WWLk, 2.12 fF each (rows 1 to 14, the most; rows 0 and 15 have
* 1.88 and 1.84), and the source control's SCWWL, 2.77 fF (signoff run signoff/bp_column.toml,
* pex): 36.7 fF. Its 16 MA gates and the source control's inputs are the instances'.
cwwl WWL 0 36.7f
.ends write_row
