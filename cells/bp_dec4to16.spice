* bp_dec4to16: static 4-to-16 word-line decoder, WLi = EN and (A3..A0 = i).
* Used twice in the macro: write port (WAQ, WEN -> WWL) and read port (RAQ, REN -> RWL).
* Structure: input inverters; 2-to-4 predecode of (A1,A0) -> P0..P3 and (A3,A2) -> G0..G3 as
* NOR2 of the true and complement bits (one stage from the register, two at most); then for each
* row its bp_wldrv: a NAND3 (EN, Pj, Gk) and an inverter word-line driver.
* EN is the last input to arrive (bp_ctrl raises it only after the predecode has settled), so EN
* drives the NAND3 NMOS next to the output and the path EN -> WL is two stages.
* Every PMOS is pfet_01v8_hvt: in standby (EN = 0, every WL low) each word-line driver PMOS is off
* with VDD across it; minimum-length pfet_01v8 leaks about 49 nA/um at ff_hot, hvt far less.
* Load of one WL in the macro: 16 cell gates (nfet 0.55/0.15) and about 45 um of wire, about 25 fF.
* Junctions: 0.29 um of diffusion beside each gate (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).
.subckt bp_dec4to16 A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* Input inverters: complements for the predecode; small, each drives two NOR2 inputs.
XMNI0 AB0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPI0 AB0 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI1 AB1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPI1 AB1 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI2 AB2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPI2 AB2 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI3 AB3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPI3 AB3 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Predecode NOR2: Pk = 1 when (A1,A0) = k; PMOS stack 2 x 1.68 um (about 4x the NMOS, for a
* balanced NOR with hvt PMOS); each output drives four NAND3 inputs.
XMNP0a P0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP0b P0 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP0a P0s A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPP0b P0 A0 P0s VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNP1a P1 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP1b P1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP1a P1s A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPP1b P1 AB0 P1s VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNP2a P2 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP2b P2 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP2a P2s AB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPP2b P2 A0 P2s VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNP3a P3 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP3b P3 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP3a P3s AB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPP3b P3 AB0 P3s VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNG0a G0 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG0b G0 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG0a G0s A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPG0b G0 A2 G0s VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNG1a G1 AB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG1b G1 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG1a G1s A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPG1b G1 AB2 G1s VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNG2a G2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG2b G2 AB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG2a G2s AB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPG2b G2 A2 G2s VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNG3a G3 AB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG3b G3 AB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG3a G3s AB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPG3b G3 AB2 G3s VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* Row i = 4k + j: its word-line driver bp_wldrv (NAND3 of EN, Pj and Gk, and the inverter driver).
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
.ends bp_dec4to16
