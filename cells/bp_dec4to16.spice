* bp_dec4to16: static 4-to-16 word-line decoder, WLi = EN and (A3..A0 = i)
* write port WAQ, WEN -> WWL; read port RAQ, REN -> RWL
* bp_predec, then a bp_wldrv a row: NAND3 (EN, Pj, Gk) and the word-line driver
* EN arrives last (bp_ctrl raises it after the predecode settles): EN -> WL is two stages
* load of one WL: 115 um of metal 3 over 16 columns and their cells' gates (the columns' extraction)
.subckt bp_dec4to16 A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
XPRE A0 A1 A2 A3 P0 P1 P2 P3 G0 G1 G2 G3 VDD VSS bp_predec
* row i = 4k + j
XWD0 EN P0 G0 WL0 VDD VSS bp_wldrv
XWD1 EN P1 G0 WL1 VDD VSS bp_wldrv
XWD2 EN P2 G0 WL2 VDD VSS bp_wldrv
XWD3 EN P3 G0 WL3 VDD VSS bp_wldrv
XWD4 EN P0 G1 WL4 VDD VSS bp_wldrv
XWD5 EN P1 G1 WL5 VDD VSS bp_wldrv
XWD6 EN P2 G1 WL6 VDD VSS bp_wldrv
XWD7 EN P3 G1 WL7 VDD VSS bp_wldrv
XWD8 EN P0 G2 WL8 VDD VSS bp_wldrv
XWD9 EN P1 G2 WL9 VDD VSS bp_wldrv
XWD10 EN P2 G2 WL10 VDD VSS bp_wldrv
XWD11 EN P3 G2 WL11 VDD VSS bp_wldrv
XWD12 EN P0 G3 WL12 VDD VSS bp_wldrv
XWD13 EN P1 G3 WL13 VDD VSS bp_wldrv
XWD14 EN P2 G3 WL14 VDD VSS bp_wldrv
XWD15 EN P3 G3 WL15 VDD VSS bp_wldrv
* the strip's wire between its leaves: its extraction (signoff/bidport.toml)
.ends bp_dec4to16
