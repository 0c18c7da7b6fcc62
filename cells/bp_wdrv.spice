* bp_wdrv: inverter write driver, WBL = not WDB (first cut).
.subckt bp_wdrv WDB WBL VDD VSS
* MP: holds WBL high in W1 and standby, feeding 16 access devices; long enough to leak little.
XMP WBL WDB VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN: pulls WBL low in W2 against the selected cell's MP1 through MA.
XMN WBL WDB VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bp_wdrv
