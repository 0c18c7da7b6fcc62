* bp_wldrv: one row's word-line driver of bp_dec4to16, WL = EN and P and G.
* NAND3 (EN top of the stack, next to WLB, then P, then G) and an inverter driver.
* EN is the last input to arrive (bp_ctrl raises it only after the predecode has settled), so the
* path EN -> WL is two stages. Every PMOS is pfet_01v8_hvt: in standby (EN = 0, WL low) the
* driver PMOS is off with VDD across it, and minimum-length pfet_01v8 leaks about 49 nA/um at
* ff_hot. Load of one WL in the macro: 115 um of metal 3 over 16 columns and their cells' gates.
* Junctions: 0.29 um of diffusion beside each gate (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).
.subckt bp_wldrv EN P G WL VDD VSS
* NAND3 NMOS 1.5 um each: a fast fall of WLB on the rising edge of EN.
XMNE WLB EN SA  VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNP SA  P  SB  VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNG SB  G  VSS VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* NAND3 PMOS 0.84 um each: only the rising WLB, at the word line's fall.
XMPE WLB EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPP WLB P  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPG WLB G  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Driver: PMOS hvt 5 um drives the word line up within the read budget (row wldrv_delay); NMOS 1.5 um pulls WL below
* threshold quickly after EN falls (W2 and PCHB wait for it).
* Folded for the 3.08 um row, one instance a finger as drawn (layout/bp_wldrv.tcl): the PMOS
* as five 1 um fingers, the NMOS as three 0.5 um under them (the 1 um fingers' nwell leaves
* 0.6 um of NMOS below it).
XMPD1 WL WLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMPD2 WL WLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMPD3 WL WLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMPD4 WL WLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMPD5 WL WLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMND1 WL WLB VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND2 WL WLB VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND3 WL WLB VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bp_wldrv
